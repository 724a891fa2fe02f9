* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_mim_unit.spice.j2
.subckt {{ name }} TOP BOT
XC1 TOP BOT {{ devices.mim }} w={{ um(side) }} l={{ um(side) }}
.ends {{ name }}
