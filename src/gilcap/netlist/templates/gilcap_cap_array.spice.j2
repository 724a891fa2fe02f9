* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_cap_array.spice.j2
* {{ style }} placement, {{ units | length }} units and {{ dummies }} dummies of a {{ side }} um side
.subckt {{ name }} {{ ports | join(" ") }}
{% for unit in units %}
X{{ unit.name }} {{ unit.top }} {{ unit.bottom }} gilcap_mim_unit
{% endfor %}

* dummies, both plates on VSS
{% for index in range(dummies) %}
XD{{ index }} VSS VSS gilcap_mim_unit
{% endfor %}
.ends {{ name }}
