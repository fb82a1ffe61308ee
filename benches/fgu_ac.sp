FGU unit: 10 MHz gain and bandwidth into a VGU's input through a coupling
* ============================================================================
* fgu_ac.sp  Gain of one FGU into the coupling and VGU that follow it
* ============================================================================
* The reference currents, VBL and VCTRL are ideal sources. The FGU's gates
* sit at VB from the replica, the coupling is out of precharge, and the
* gain is taken at the VGU's gates for three VCTRL settings of its window.

* supply and references
vdd vdd 0 {vdd}
vss vss 0 0
vbl vbl 0 1.25
vpc pc 0 0
vpcb pcb 0 {vdd}
vc vc 0 1.35
bptat ptat 0 v = 2.009 * (temper + 273.15) / 300.15
xrptat ptat sense vss sky130_fd_pr__res_high_po_0p35 l=4.8
vsense sense 0 0
fref vdd vbn vsense 1
frep vdd iref vsense 0.125
xd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
* the VGU's own tail reference, 350 uA at tt as in vgu_ac
bvptat vptat 0 v = 2.0 * (temper + 273.15) / 300.15
xrvptat vptat vsense2 vss sky130_fd_pr__res_high_po_0p35 l=4.8
vsense2 vsense2 0 0
fvref vdd vbv vsense2 1
xv1 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv2 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv3 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv4 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv5 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv6 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv7 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xv8 vbv vbv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1

* stage: FGU, coupling, VGU, 1 V differential at the FGU's gates
xrep vb vdd vss iref 0 vb_replica
vip inp vb dc 0 ac 0.5
vin inn vb dc 0 ac -0.5
xfgu inp inn fp fn vbn vdd vss fgu
xcpl fp fn gp gn vc pc pcb vdd vss coupling
xvgu gp gn outp outn vbl vbv vdd vss vgu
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
