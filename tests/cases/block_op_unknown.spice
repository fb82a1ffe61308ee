* an element of a kind the check does not know
.subckt vga VDD VSS INP INN OUTP OUTN VCTRL EN
E1 OUTP VSS INP VSS 10
.ends vga
