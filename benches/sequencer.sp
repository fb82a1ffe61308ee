Sequencer: precharge time, reset and bias start-up
* ============================================================================
* sequencer.sp  Tpc after a long and after a 100 ns EN-low, with the bias
* ============================================================================
* EN rises at 1 us from the powered-down state, falls at 4 us for 100 ns and
* rises again. The bias and VB replica load ON, ONB and the supply as in the
* block.

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0 4.1u 0 4.101u {vdd})

xseq en pc pcb on onb vdd 0 sequencer
xbias vdd 0 on onb vbn1 vbn2 vbn3 vbn4 iref vbl bias
xrep vb vdd 0 iref onb pcb pc on vb_replica

* one tail copy on the first reference
vt1 t1 0 0.5
xt1a t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1b t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1c t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1d t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1e t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1f t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1g t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1h t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1

.control
tran 1n 6u
let tail1 = -i(vt1) * 1e6
wrdata sequencer.txt v(en) v(pc) tail1 v(vb) v(vbl) v(xseq.d)
.endc
.end
