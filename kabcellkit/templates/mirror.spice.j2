* {{ name }}: {{ device }} mirror, row {{ row | join(' ') }}, {{ 2 * dummies * rows }} dummies
.subckt {{ name }} {{ ports | join(' ') }}
{% for unit in units -%}
X{{ unit.name }} {{ unit.drain }} {{ unit.gate }} S S sky130_fd_pr__{{ device }} w={{ w }} l={{ l }} nf=1
{% endfor -%}
.ends {{ name }}
