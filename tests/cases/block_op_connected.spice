* every inner net with a DC path: through a resistor, a channel, a diode or a PNP
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
xcc g1p INP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xrb g1p vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.59
xpull vb EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
xin d1p g1p tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
xtail tail vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xdiode vbn1 vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
xload d1p VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
xpnp VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
C5 d1p OUTP 1f
.ends vga
