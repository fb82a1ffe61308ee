* {{ name }}: {{ model }}, {{ "a lone device" if outer == 0 else "1:" ~ outer ~ " with the unit at the centre" }}; collector on VSS
.subckt {{ name }} {{ ports | join(' ') }}
XQ0 VSS B E1 {{ model }}
{% for number in range(1, outer + 1) -%}
XQ{{ number }} VSS B E8 {{ model }}
{% endfor -%}
.ends {{ name }}
