* gilcap_mim_unit on {{ kit.name }}: rendered by gilcap.netlist from gilcap_mim_unit.spice.j2
.subckt gilcap_mim_unit TOP BOT
XC1 TOP BOT {{ devices.mim }} w={{ um(side) }} l={{ um(side) }}
.ends gilcap_mim_unit
