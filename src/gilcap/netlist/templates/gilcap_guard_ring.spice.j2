* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_guard_ring.spice.j2
* a tap ring holds no device, only its net
.subckt {{ name }} {{ port }}
.ends {{ name }}
