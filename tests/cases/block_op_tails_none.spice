* no tail device
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
X3 d1p g1p xfgu1_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
.ends vga
