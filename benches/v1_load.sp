* v1_load: capacitance on V1 of gilcap_dac8 with Sd and Sd1 closed (code 1, reset open), in units of the unit capacitor
vsupply vdd 0 {vdd}
vvref vref 0 dc {vdd} ac 0
vtop top 0 dc 0 ac 1
xdut vdd 0 vref 0 0 0 0 0 0 0 0 vdd top gilcap_dac8

* C_T and C_A join V1 to TOP, C_B and C_C to AC ground: V1 = 2 / (4 + p) of TOP
.control
op
print v(xdut.v1) v(xdut.a) v(xdut.bot_ct)
ac lin 1 1meg 1meg
let v1_ac = real(v(xdut.v1))
let v1_c0 = 2 / v1_ac - 4

* the unit from TOP's load: 127 units to driven plates and C_T, C_A in series with V1
let top_ff = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e15
let unit_ff = top_ff / (127 + 2 * (2 + v1_c0) / (4 + v1_c0))
let v1_ff = v1_c0 * unit_ff
print v1_ac v1_c0 unit_ff v1_ff
.endc
.end
