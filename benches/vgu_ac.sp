VGU unit: 10 MHz gain and bandwidth against VCTRL
* ============================================================================
* vgu_ac.sp  Gain of one VGU against VCTRL, 1 MHz to 5 GHz
* ============================================================================
* Ideal sources stand in for the bias cell here: VBL, and the PTAT tail
* reference. The reference is a PTAT voltage across a res_high_po resistor,
* so its current follows temperature and the resistor's corner, copied into
* a diode of the tail's own unit devices.

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vbl vbl 0 1.25
bptat ptat 0 v = 2.0 * (temper + 273.15) / 300.15
xrptat ptat sense vss sky130_fd_pr__res_high_po_0p35 l=4.8
vsense sense 0 0
fref vdd vbn vsense 1
xd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd5 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd7 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xd8 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1

* control and input, 1 V differential
vc vc 0 0
vip inp vc dc 0 ac 0.5
vin inn vc dc 0 ac -0.5

* unit and load
xdut inp inn outp outn vbl vbn vdd vss vgu
clp outp vss 200f
cln outn vss 200f

.control
set wr_singlescale
let step = 0
let value = 0
op
let tail_ref_ua = i(vsense) * 1e6
print tail_ref_ua

* one AC sweep per 10 mV of VCTRL, 181 in all
while step < 181
  let value = step * 0.01
  alter vc dc = value
  ac dec 20 1e6 5e9
  let gain = db(v(outp) - v(outn))
  let vctrl = gain * 0 + value
  wrdata vgu_ac.txt gain vctrl
  set appendwrite
  let step = step + 1
end
.endc
.end
