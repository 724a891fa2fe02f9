* carries: the midcode and quarter-code steps of gilcap_dac8, each code from reset and each step once in SAR order (no reset)
vsupply vdd 0 {vdd}
vvref vref 0 {vdd}
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)

* codes held on D while RST falls
xr63 vdd 0 vref rst 0 0 vdd vdd vdd vdd vdd vdd tr63 gilcap_dac8
xr64 vdd 0 vref rst 0 vdd 0 0 0 0 0 0 tr64 gilcap_dac8
xr127 vdd 0 vref rst 0 vdd vdd vdd vdd vdd vdd vdd tr127 gilcap_dac8
xr128 vdd 0 vref rst vdd 0 0 0 0 0 0 0 tr128 gilcap_dac8
xr191 vdd 0 vref rst vdd 0 vdd vdd vdd vdd vdd vdd tr191 gilcap_dac8
xr192 vdd 0 vref rst vdd vdd 0 0 0 0 0 0 tr192 gilcap_dac8
cr63 tr63 0 20f
cr64 tr64 0 20f
cr127 tr127 0 20f
cr128 tr128 0 20f
cr191 tr191 0 20f
cr192 tr192 0 20f

* one code lower from reset, then at 90 ns the code itself: lo falls and hi rises
vlo lo 0 pwl(0 {vdd} 90n {vdd} 90.1n 0)
vhi hi 0 pwl(0 0 90n 0 90.1n {vdd})
xs64 vdd 0 vref rst 0 hi lo lo lo lo lo lo ts64 gilcap_dac8
xs128 vdd 0 vref rst hi lo lo lo lo lo lo lo ts128 gilcap_dac8
xs192 vdd 0 vref rst vdd hi lo lo lo lo lo lo ts192 gilcap_dac8
cs64 ts64 0 20f
cs128 ts128 0 20f
cs192 ts192 0 20f

.control
tran 0.5n 150n
meas tran vref_v find v(vref) at=10n
meas tran r63 avg v(tr63) from=70n to=80n
meas tran r64 avg v(tr64) from=70n to=80n
meas tran r127 avg v(tr127) from=70n to=80n
meas tran r128 avg v(tr128) from=70n to=80n
meas tran r191 avg v(tr191) from=70n to=80n
meas tran r192 avg v(tr192) from=70n to=80n
meas tran s63 avg v(ts64) from=70n to=80n
meas tran s64 avg v(ts64) from=140n to=150n
meas tran s127 avg v(ts128) from=70n to=80n
meas tran s128 avg v(ts128) from=140n to=150n
meas tran s191 avg v(ts192) from=70n to=80n
meas tran s192 avg v(ts192) from=140n to=150n
let lsb = vref_v / 256
let carry_q1_lsb = (r64 - r63) / lsb
let carry_mid_lsb = (r128 - r127) / lsb
let carry_q3_lsb = (r192 - r191) / lsb
let sar_q1_lsb = (s64 - s63) / lsb
let sar_mid_lsb = (s128 - s127) / lsb
let sar_q3_lsb = (s192 - s191) / lsb
print carry_q1_lsb carry_mid_lsb carry_q3_lsb sar_q1_lsb sar_mid_lsb sar_q3_lsb
print carry_q1_lsb carry_mid_lsb carry_q3_lsb sar_q1_lsb sar_mid_lsb sar_q3_lsb > carries.txt
.endc
.end
