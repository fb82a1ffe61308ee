Bias power-down: supply current of bias, sequencer and replica with EN low
* ============================================================================
* bias_pd.sp  Operating point with EN low
* ============================================================================

vbias vddb 0 {vdd}
vseq vdds 0 {vdd}
vrep vddr 0 {vdd}
ven en 0 0

xseq en pc pcb on onb vdds 0 sequencer
xbias vddb 0 on onb vbn1 vbn2 vbn3 vbn4 iref vbl bias
xrep vb vddr 0 iref onb pcb pc on vb_replica

.control
op
let ipd_ua = -(i(vbias) + i(vseq) + i(vrep)) * 1e6
let ipd_bias_ua = -i(vbias) * 1e6
let ipd_sequencer_ua = -i(vseq) * 1e6
let ipd_replica_ua = -i(vrep) * 1e6
print ipd_ua ipd_bias_ua ipd_sequencer_ua ipd_replica_ua
.endc
.end
