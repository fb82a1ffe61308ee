* {{ name }}: cap_mim_m3_1 units of {{ width }} x {{ length }} um, rows {{ rows | join(' / ') }}
.subckt {{ name }} {{ ports | join(' ') }}
{% for unit in units -%}
X{{ unit.name }} {{ unit.top }} {{ unit.bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ width }} l={{ length }}
{% endfor -%}
.ends {{ name }}
