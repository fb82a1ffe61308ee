FGU unit: 10 MHz gain and bandwidth into a VGU's input through a coupling
* ============================================================================
* fgu_ac.sp  Gain of one FGU into the coupling and VGU that follow it
* ============================================================================
* The bias cell makes both tail references, on VBN1 and VBN2 as FGU1 and
* VGU1 take them in vga, VBL, and IREF for the VB replica. ON and PCB are
* tied high and ONB and PC low, so the bias runs without the sequencer and
* the coupling is out of precharge. The FGU's gates sit at VB from the
* replica, and the gain is taken at the VGU's gates for three VCTRL
* settings of its window.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias and replica
xbias vdd vss vdd vss vbn1 vbn2 vbn3 vbn4 iref vbl bias
xrep vb vdd vss iref vss vdd vss vdd vb_replica

* control and input, 1 V differential at the FGU's gates
vc vc 0 1.35
vip inp vb dc 0 ac 0.5
vin inn vb dc 0 ac -0.5

* stage: FGU, coupling, VGU
xfgu inp inn fp fn vbn1 vdd vss fgu
xcpl fp fn gp gn vc vss vdd vdd vss coupling
xvgu gp gn outp outn vbl vbn2 vdd vss vgu
clp outp vss 200f
cln outn vss 200f

.control
set wr_singlescale
let value = 0
foreach setting 1.1 1.35 1.6
  alter vc dc = $setting
  let value = $setting
  ac dec 20 1e6 1e10
  let gain = db(v(gp) - v(gn))
  let vctrl = gain * 0 + value
  wrdata fgu_ac.txt gain vctrl
  set appendwrite
end
.endc
.end
