* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_mirror.spice.j2
.subckt {{ name }} IN OUT VSS

* input, diode-connected, {{ fingers }} fingers
{% for finger in range(fingers) %}
XA{{ finger }} IN IN VSS VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
{% endfor %}

* output, {{ ratio * fingers }} fingers
{% for finger in range(ratio * fingers) %}
XB{{ finger }} OUT IN VSS VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
{% endfor %}

* dummy gates at the row ends
XD0 VSS VSS VSS VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
XD1 VSS VSS VSS VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
.ends {{ name }}
