FGU unit: tail and input margins with VB from the replica
* ============================================================================
* fgu_op.sp  Operating point of one FGU with its gates at VB
* ============================================================================
* The bias cell makes the tail reference, on VBN1 as FGU1 takes it in vga,
* and IREF for the VB replica. ON is tied high and ONB low, so the bias and
* the replica run without the sequencer. Margins are VDS - VDSAT of shadow
* devices, which copy the terminal voltages of a tail unit and of an input
* unit, because the extracted cell's devices cannot be probed by name.

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias, replica and unit
xbias vdd vss vdd vss vbn1 vbn2 vbn3 vbn4 iref vbl bias
xrep vb vdd vss iref vss vdd vss vdd vb_replica
xdut vb vb outp outn vbn1 vdd vss fgu

* shadows of a tail unit and of an input unit on each side
btail st 0 v = v(xdut.tail)
xstail st vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
bsource ss 0 v = v(xdut.tail)
bdrainn sdn 0 v = v(outn)
bdrainp sdp 0 v = v(outp)
xsinn sdn vb ss 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1
xsinp sdp vb ss 0 sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1

.control
op
let tail_margin_mv = 1000 * (v(st) - @m.xstail.msky130_fd_pr__nfet_01v8[vdsat])
let margin_n = v(sdn) - v(ss) - @m.xsinn.msky130_fd_pr__nfet_01v8[vdsat]
let margin_p = v(sdp) - v(ss) - @m.xsinp.msky130_fd_pr__nfet_01v8[vdsat]
* the lesser of the two sides
let input_margin_mv = 500 * (margin_n + margin_p - abs(margin_n - margin_p))
let vb_v = v(vb)
print tail_margin_mv input_margin_mv vb_v
.endc
.end
