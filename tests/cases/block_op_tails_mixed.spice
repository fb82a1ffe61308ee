* one reference biasing two tails
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
X0 xfgu1_tail vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 xfgu2_tail vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends vga
