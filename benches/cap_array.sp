* cap_array: capacitance of each group of the 4-bit array to its top net, and the worst ratio errors
* of the groups of several units and of the single units
xdut top v1 b3 b2 b1 bt ba bb bc 0 gilcap_cap_array
vtop top 0 dc 0 ac 1
vv1 v1 0 dc 0 ac 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vbt bt 0 dc 0
vba ba 0 dc 0
vbb bb 0 dc 0
vbc bc 0 dc 0

.control
* groups on TOP
ac lin 1 1meg 1meg
let c_c3_ff = imag(i(vb3)) / (2 * pi * 1e6) * 1e15
let c_c2_ff = imag(i(vb2)) / (2 * pi * 1e6) * 1e15
let c_c1_ff = imag(i(vb1)) / (2 * pi * 1e6) * 1e15
let c_ct_ff = imag(i(vbt)) / (2 * pi * 1e6) * 1e15
let c_ca_ff = imag(i(vba)) / (2 * pi * 1e6) * 1e15
print c_c3_ff c_c2_ff c_c1_ff c_ct_ff c_ca_ff

* groups on V1
alter vtop ac = 0
alter vv1 ac = 1
ac lin 1 1meg 1meg
let c_cb_ff = imag(i(vbb)) / (2 * pi * 1e6) * 1e15
let c_cc_ff = imag(i(vbc)) / (2 * pi * 1e6) * 1e15
print c_cb_ff c_cc_ff

* each group against its share of the mean unit
let unit_ff = (ac1.c_c3_ff + ac1.c_c2_ff + ac1.c_c1_ff + ac1.c_ct_ff + ac1.c_ca_ff + c_cb_ff + c_cc_ff) / 11
let groups = vector(2)
let groups[0] = abs(ac1.c_c3_ff / (4 * unit_ff) - 1)
let groups[1] = abs(ac1.c_c2_ff / (2 * unit_ff) - 1)
let singles = vector(5)
let singles[0] = abs(ac1.c_c1_ff / unit_ff - 1)
let singles[1] = abs(ac1.c_ct_ff / unit_ff - 1)
let singles[2] = abs(ac1.c_ca_ff / unit_ff - 1)
let singles[3] = abs(c_cb_ff / unit_ff - 1)
let singles[4] = abs(c_cc_ff / unit_ff - 1)
let ratio_err_pct = vecmax(groups) * 100
let single_err_pct = vecmax(singles) * 100
print unit_ff ratio_err_pct single_err_pct
.endc
.end
