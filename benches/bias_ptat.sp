Bias: tail references, VB, VBL, start-up and branch currents
* ============================================================================
* bias_ptat.sp  PTAT bias with its sequencer and the VB replica
* ============================================================================
* The bias and the replica have their own supply sources, so each branch's
* current is read apart. The sequencer's supply carries only the delay
* capacitor's charge after EN rises. Every tail reference drives a copy of a unit's 8-unit tail with its
* drain held at 0.5 V. EN rises at 1 us from the powered-down state.

* supplies
vbias vddb 0 {vdd}
vseq vdds 0 {vdd}
vrep vddr 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})

* cells
xseq en pc pcb on onb vdds 0 sequencer
xbias vddb 0 on onb vbn1 vbn2 vbn3 vbn4 iref vbl bias
xrep vb vddr 0 iref onb pcb pc on vb_replica

* tail copies
vt1 t1 0 0.5
vt2 t2 0 0.5
vt3 t3 0 0.5
vt4 t4 0 0.5
xt1a t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1b t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1c t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1d t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1e t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1f t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1g t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt1h t1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2a t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2b t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2c t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2d t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2e t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2f t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2g t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt2h t2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3a t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3b t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3c t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3d t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3e t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3f t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3g t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt3h t3 vbn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4a t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4b t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4c t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4d t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4e t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4f t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4g t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xt4h t4 vbn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1

.control
tran 1n 3u
let tail1 = -i(vt1) * 1e6
wrdata bias_ptat.txt v(en) tail1 v(vb) v(vbl)

* final values, averaged over the last 100 ns
meas tran t1 avg i(vt1) from=2.9u to=3u
meas tran t2 avg i(vt2) from=2.9u to=3u
meas tran t3 avg i(vt3) from=2.9u to=3u
meas tran t4 avg i(vt4) from=2.9u to=3u
meas tran vb_end avg v(vb) from=2.9u to=3u
meas tran vbl_end avg v(vbl) from=2.9u to=3u
meas tran ib avg i(vbias) from=2.9u to=3u
meas tran ir avg i(vrep) from=2.9u to=3u

* each reference's tail is printed under one name, so each is judged
let tail_ua = -t1 * 1e6
print tail_ua
let tail_ua = -t2 * 1e6
print tail_ua
let tail_ua = -t3 * 1e6
print tail_ua
let tail_ua = -t4 * 1e6
print tail_ua
* each reference once more under its own name, for the spread over samples
let tail1_ua = -t1 * 1e6
let tail2_ua = -t2 * 1e6
let tail3_ua = -t3 * 1e6
let tail4_ua = -t4 * 1e6
print tail1_ua tail2_ua tail3_ua tail4_ua
let vb_v = vb_end
let vbl_v = vbl_end
let idd_bias_ua = -ib * 1e6
let idd_replica_ua = -ir * 1e6
print vb_v vbl_v idd_bias_ua idd_replica_ua
.endc
.end
