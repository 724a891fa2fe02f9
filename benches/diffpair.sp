* diffpair: input offset of gilcap_diffpair at mid-supply common mode, 10 uA tail, drains at mid-supply
xdut inp inn outp outn tail 0 gilcap_diffpair
* The buffer's quiescent row holds its output at mid-supply, so as a follower it sees that at its inputs.
vcm cm 0 {vdd / 2}
vdiff inp cm dc 0
vinn inn cm dc 0
itail tail 0 10u
vdrainp outp 0 {vdd / 2}
vdrainn outn 0 {vdd / 2}

.control
* The sweep reaches 30 mV either way, some 30 sigma of the pair. Where the drain currents never cross,
* the measure fails and the lines that use it end the run in an error.
dc vdiff -30m 30m 0.1m
let id_a = -i(vdrainp)
let id_b = -i(vdrainn)
let id_diff = id_a - id_b
let slope = deriv(id_diff)

* balance point, V(INP) - V(INN)
meas dc vos_v when id_diff=0
meas dc gm_s find slope at=vos_v
meas dc id_a_a find id_a at=vos_v

let vos_mv = vos_v * 1e3
let gm_us = gm_s * 1e6
let id_ua = id_a_a * 1e6
let gm_id = gm_s / id_a_a
print vos_mv gm_us id_ua gm_id
.endc
.end
