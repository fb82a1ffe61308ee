* {{ name }}: one {{ device }} from the kit's models
.subckt {{ name }} D G S B
XM1 D G S B sky130_fd_pr__{{ device }} w={{ w }} l={{ l }} nf={{ nf }}
.ends {{ name }}
