* switch: on-resistance of gilcap_switch with both terminals at mid-supply
xdut a b en vdd 0 gilcap_switch
vsupply vdd 0 {vdd}
ven en 0 {vdd}
va a 0 {vdd / 2 + 0.005}
vb b 0 {vdd / 2 - 0.005}

.control
op
let ron_ohm = 0.01 / i(vb)
print ron_ohm
.endc
.end
