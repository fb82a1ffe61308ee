* {{ name }}: transmission gate, nfet_01v8 {{ nfet_w }}/{{ l }} on EN and pfet_01v8 {{ pfet_w }}/{{ l }} on ENB
.subckt {{ name }} A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w={{ nfet_w }} l={{ l }} nf=1
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w={{ pfet_w }} l={{ l }} nf=1
.ends {{ name }}
