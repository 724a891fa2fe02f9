* settling: gilcap_dac8 reset, released at code 0, then stepped to full scale, 20 fF on TOP, at VREF = VDD and VDD/2
xfull vdd 0 vref_full rst code code code code code code code code top_full gilcap_dac8
xhalf vdd 0 vref_half rst code code code code code code code code top_half gilcap_dac8
cload_full top_full 0 20f
cload_half top_half 0 20f
vsupply vdd 0 {vdd}
vvref_full vref_full 0 {vdd}
vvref_half vref_half 0 {vdd / 2}

* reset until 40 ns, code 0 until 80 ns, then full scale, with a window of 250 ns after the edge
vrst rst 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vcode code 0 pwl(0 0 80n 0 80.1n {vdd})

.control
tran 50p 330n
wrdata settling.txt v(code) v(top_full) v(vref_full) v(top_half) v(vref_half)
.endc
.end
