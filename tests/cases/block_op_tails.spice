* tail devices of a small extracted block
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
X0 xfgu1_tail vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 VSS vbn1 xfgu1_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 net_12_3 vbn2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X3 d1p g1p xfgu1_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
X4 net_12_3 vbn2 net_1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X5 net_12_3 vbn2 VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=0.5
X6 vbn1 vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 vbn2 onb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
C0 net_1 VSS 1.2f
.ends vga
