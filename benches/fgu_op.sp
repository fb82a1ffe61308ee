FGU unit: tail and input margins with VB from the replica
* ============================================================================
* fgu_op.sp  Operating point of one FGU with its gates at VB
* ============================================================================
* The PTAT reference is ideal, as in vgu_ac: a PTAT voltage across a
* res_high_po resistor, copied into the tail's diode and, one unit's share,
* into the replica. Margins are VDS - VDSAT of shadow devices, which copy
* the terminal voltages of a tail unit and of an input unit, because the
* extracted cell's devices cannot be probed by name.

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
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

* replica and unit
xrep vb vdd vss iref 0 vb_replica
xdut vb vb outp outn vbn vdd vss fgu

* shadows of a tail unit and of an input unit on each side
btail st 0 v = v(xdut.tail)
xstail st vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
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
