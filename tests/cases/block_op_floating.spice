* a cut plate, an island joined by a resistor, and a gate fed only by a capacitor
.subckt plate_pair IN OUT
xcut PLATE IN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xkept OUT IN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.ends plate_pair
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
xc2 INP g3p plate_pair
xrb g3p vb VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.59
xbias vb VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
xisland island_a island_b VSS sky130_fd_pr__res_high_po_0p35 l=10
C1 island_a OUTP 2f
xgate OUTN gate_only VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C2 gate_only INN 3f
.ends vga
