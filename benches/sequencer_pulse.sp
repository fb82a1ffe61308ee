Sequencer: restart after EN-low pulses of 2 to 50 ns, with the bias
* ============================================================================
* sequencer_pulse.sp  Tpc and the tail after short EN-low pulses
* ============================================================================
* EN rises at 1 us. EN-low pulses of 2, 5, 6, 7, 8, 10, 14, 18, 20, 50 ns start 2 us apart,
* from 3 us, so each rise finds the delay node charged and the bias settled.

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0 3.003u 0 3.004u {vdd} 5u {vdd} 5.001u 0 5.006u 0 5.007u {vdd} 7u {vdd} 7.001u 0 7.007u 0 7.008u {vdd} 9u {vdd} 9.001u 0 9.008u 0 9.009u {vdd} 11u {vdd} 11.001u 0 11.009u 0 11.01u {vdd} 13u {vdd} 13.001u 0 13.011u 0 13.012u {vdd} 15u {vdd} 15.001u 0 15.015u 0 15.016u {vdd} 17u {vdd} 17.001u 0 17.019u 0 17.02u {vdd} 19u {vdd} 19.001u 0 19.021u 0 19.022u {vdd} 21u {vdd} 21.001u 0 21.051u 0 21.052u {vdd})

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
tran 0.2n 23u
let tail1 = -i(vt1) * 1e6
wrdata sequencer_pulse.txt v(en) v(pc) tail1 v(vb) v(vbl)
.endc
.end
