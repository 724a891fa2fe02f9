* settling: gilcap_dac8 reset, released at code 0, then stepped to full scale, 20 fF on TOP, at VREF = VDD and VDD/2,
* and released at 127, then stepped to 128 at VDD/2, where C(7)'s driver swings the most charge
xfull vdd 0 vref_full rst code code code code code code code code top_full gilcap_dac8
xhalf vdd 0 vref_half rst code code code code code code code code top_half gilcap_dac8
xmid vdd 0 vref_half rst code low low low low low low low top_mid gilcap_dac8
cload_full top_full 0 20f
cload_half top_half 0 20f
cload_mid top_mid 0 20f
vsupply vdd 0 {vdd}
vvref_full vref_full 0 {vdd}
vvref_half vref_half 0 {vdd / 2}

* reset until 40 ns, code 0 until 80 ns, then full scale, with a window of 250 ns after the edge
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vcode code 0 pwl(0 0 80n 0 80.1n {vdd})
vlow low 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)

.control
tran 50p 330n
wrdata settling.txt v(code) v(top_full) v(vref_full) v(top_half) v(vref_half) v(top_mid)
.endc
.end
