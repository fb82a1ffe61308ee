* {{ name }}: {{ segments }} x {{ model }} l={{ length }} in series, {{ dummies }} {{ "dummy" if dummies == 1 else "dummies" }} at each end
.subckt {{ name }} A B VSS
{% for segment in chain -%}
X{{ segment.name }} {{ segment.ends[0] }} {{ segment.ends[1] }} VSS {{ model }} l={{ length }}
{% endfor -%}
{% for dummy in dummy_names -%}
X{{ dummy }} VSS VSS VSS {{ model }} l={{ length }}
{% endfor -%}
.ends {{ name }}
