* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_diffpair.spice.j2
.subckt {{ name }} INP INN OUTP OUTN TAIL VSS

* side A, {{ fingers }} fingers
{% for finger in range(fingers) %}
XA{{ finger }} OUTP INP TAIL VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
{% endfor %}

* side B, {{ fingers }} fingers
{% for finger in range(fingers) %}
XB{{ finger }} OUTN INN TAIL VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
{% endfor %}

* dummy gates at the row ends
XD0 TAIL VSS TAIL VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
XD1 TAIL VSS TAIL VSS {{ devices.nmos }} w={{ um(finger_w) }} l={{ um(l) }}
.ends {{ name }}
