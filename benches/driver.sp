* driver: on-resistance of gilcap_driver to VREF and to VSS, and OUT held on VSS by HOLD
* Each copy sits at one operating point with OUT 10 mV from where the driver pulls it.

* D high, HOLD low, VREF at mid-supply
xmid out_mid vdd 0 vref_mid vdd 0 gilcap_driver
vref_mid vref_mid 0 {vdd / 2 + 0.005}
vout_mid out_mid 0 {vdd / 2 - 0.005}

* D high, HOLD low, VREF at VDD
xtop out_top vdd 0 vdd vdd 0 gilcap_driver
vout_top out_top 0 {vdd - 0.01}

* D low, HOLD low
xlow out_low 0 0 vdd vdd 0 gilcap_driver
vout_low out_low 0 0.01

* D high, HOLD high: OUT on VSS, not VREF
xhold out_hold vdd vdd vdd vdd 0 gilcap_driver
vout_hold out_hold 0 0.01

vsupply vdd 0 {vdd}

.control
op
let ron_ref_mid_ohm = 0.01 / i(vout_mid)
let ron_ref_ohm = 0.01 / i(vout_top)
let ron_low_ohm = -0.01 / i(vout_low)
let ron_hold_ohm = -0.01 / i(vout_hold)
print ron_ref_mid_ohm ron_ref_ohm ron_low_ohm ron_hold_ohm
.endc
.end
