{% if kind == "inv" -%}
* {{ name }}: inverter, nfet_01v8 {{ wn }}/{{ l }} and pfet_01v8 {{ wp }}/{{ l }}
.subckt {{ name }} {{ ports | join(" ") }}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }} nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }} nf=1
{% else -%}
* {{ name }}: NAND2, nfet_01v8 {{ wn }}/{{ l }} in series and pfet_01v8 {{ wp }}/{{ l }} in parallel
.subckt {{ name }} {{ ports | join(" ") }}
XN1 Y A MID VSS sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }} nf=1
XN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }} nf=1
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }} nf=1
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }} nf=1
{% endif -%}
.ends {{ name }}
