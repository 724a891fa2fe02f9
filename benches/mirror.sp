* mirror: ratio error of gilcap_mirror, 5 uA into IN, OUT held at mid-supply
xdut in out 0 gilcap_mirror
iin 0 feed 5u
vsense feed in 0
vout out 0 {vdd / 2}

.control
op

* ratio of the default mirror in the kit's [primitives]
let ratio = 2
let i_in = i(vsense)
let i_out = -i(vout)
let ratio_err_pct = (i_out / (ratio * i_in) - 1) * 100
let i_in_ua = i_in * 1e6
let i_out_ua = i_out * 1e6
let v_in = v(in)
print ratio_err_pct i_in_ua i_out_ua v_in
.endc
.end
