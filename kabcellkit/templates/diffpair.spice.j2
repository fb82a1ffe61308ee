* {{ name }}: common-centroid nfet_01v8 pair, rows {{ rows | join(' / ') }}
.subckt {{ name }} INP INN OUTP OUTN TAIL VSS
{% for unit in units -%}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} {{ unit.source }} VSS sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }} nf=1
{% endfor -%}
.ends {{ name }}
