* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_switch.spice.j2
.subckt {{ name }} A B EN VDD VSS

* transmission gate, {{ fingers }} finger{{ "s" if fingers > 1 else "" }} a side
{% for finger in range(fingers) %}
XN{{ finger }} A EN B VSS {{ gate_nmos }} w={{ um(finger_wn) }} l={{ um(l) }}
XP{{ finger }} A EN_B B VDD {{ gate_pmos }} w={{ um(finger_wp) }} l={{ um(l) }}
{% endfor %}

* inverter for the PMOS gate
XNI EN_B EN VSS VSS {{ devices.nmos }} w={{ um(inverter_wn) }} l={{ um(inverter_l) }}
XPI EN_B EN VDD VDD {{ devices.pmos }} w={{ um(inverter_wp) }} l={{ um(inverter_l) }}
.ends {{ name }}
