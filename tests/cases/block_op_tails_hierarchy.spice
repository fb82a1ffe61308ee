* tail devices inside the units, as the schematic draws them
.subckt tail_mirror TAIL VBN VSS
xtail_1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xtail_2 TAIL VBN VSS VSS
+ sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
.ends tail_mirror
.subckt unit VBN VDD VSS
xtail TAIL VBN VSS tail_mirror
xin OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25
.ends unit
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
xfgu1 vbn1 VDD VSS unit
xvgu1 vbn2 VDD VSS unit
xdiode vbn1 vbn1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends vga
