VGA enable: VB's loaded start-up, Tpc and the coupling nodes at release
* ============================================================================
* vga_enable.sp  The whole block across EN rising, on labelled nets
* ============================================================================
* The inputs sit at 0.9 V and VCTRL at 1.3 V, both from ideal sources. The
* transient starts from every node at 0 V with the supplies applied (uic), so
* the block powers up into its power-down state during the first 0.2 us with
* no operating point to solve, and EN rises at 0.2 us. The post script fails a
* run whose log shows any stepped or failed solve. VB's end value is read over
* the last 100 ns.

* supply and controls
vdd vdd 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9
vctrl vctrl 0 1.3
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})

* block and loads
xvga vdd 0 inp inn outp outn vctrl en vga
cloadp outp 0 200f
cloadn outn 0 200f

.control
tran 1n 2.2u uic
wrdata vga_enable.txt v(en) v(xvga.pc) v(xvga.vb) v(vctrl) v(xvga.g1p) v(xvga.g1n) v(xvga.g3p) v(xvga.g3n) v(xvga.g2p) v(xvga.g2n) v(xvga.g4p) v(xvga.g4n)
.endc
.end
