* reset_release: gilcap_dac8 levels with the code held on D while RST falls against the code applied after release
vsupply vdd 0 {vdd}
vvref vref 0 {vdd}
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)

* codes 1, 128 and 255 held
xh1 vdd 0 vref rst 0 0 0 0 0 0 0 vdd th1 gilcap_dac8
xh128 vdd 0 vref rst vdd 0 0 0 0 0 0 0 th128 gilcap_dac8
xh255 vdd 0 vref rst vdd vdd vdd vdd vdd vdd vdd vdd th255 gilcap_dac8
ch1 th1 0 20f
ch128 th128 0 20f
ch255 th255 0 20f

* the same codes applied at 80 ns, after release
vlate late 0 pwl(0 0 80n 0 80.1n {vdd})
xa1 vdd 0 vref rst 0 0 0 0 0 0 0 late ta1 gilcap_dac8
xa128 vdd 0 vref rst late 0 0 0 0 0 0 0 ta128 gilcap_dac8
xa255 vdd 0 vref rst late late late late late late late late ta255 gilcap_dac8
ca1 ta1 0 20f
ca128 ta128 0 20f
ca255 ta255 0 20f

.control
tran 0.1n 150n
meas tran vref_v find v(vref) at=10n
meas tran h1 avg v(th1) from=140n to=150n
meas tran h128 avg v(th128) from=140n to=150n
meas tran h255 avg v(th255) from=140n to=150n
meas tran a1 avg v(ta1) from=140n to=150n
meas tran a128 avg v(ta128) from=140n to=150n
meas tran a255 avg v(ta255) from=140n to=150n
let lsb = vref_v / 256
let differences = vector(3)
let differences[0] = abs(h1 - a1) / lsb
let differences[1] = abs(h128 - a128) / lsb
let differences[2] = abs(h255 - a255) / lsb
let level_diff_lsb = vecmax(differences)

* RST at a tenth of VDD has turned every reset device off; then RSTD and the first plate move
let rst_off = 0.1 * vref_v
let rstd_half = 0.5 * vref_v
let plate_start = 0.01 * vref_v
meas tran t_rst_off when v(rst)=$&rst_off fall=1
meas tran t_rstd when v(xh255.rstd)=$&rstd_half fall=1
meas tran t_plate when v(xh255.bot_c7)=$&plate_start rise=1
let rstd_margin_ns = (t_rstd - t_rst_off) * 1e9
let plate_margin_ns = (t_plate - t_rst_off) * 1e9
print level_diff_lsb rstd_margin_ns plate_margin_ns
.endc
.end
