* gilcap {{ n_bits }}-bit proposed DAC array, ideal elements: rendered by gilcap.dac.ideal_spice from ideal_array.spice.j2
* This is a testbench for the behavioural model. Every capacitor, switch and source in it is
* ideal, so none of it may ever be placed in a cell.

.option reltol={{ options.reltol }} abstol={{ options.abstol }} vntol={{ options.vntol }} chgtol={{ options.chgtol }} method=gear

* binary groups, C{{ n_bits - 1 }} down to C1
{% for bit in bits|reverse %}
C{{ bit }} TOP PLATE{{ bit }} {{ farads["C%d" % bit] }}
{% endfor %}

* the units in place of the MSB capacitor
CT TOP CTB {{ farads.CT }}
CA TOP A {{ farads.CA }}
CB V1 REFB {{ farads.CB }}
CC V1 0 {{ farads.CC }}

* parasitics to VSS
CP_TOP TOP 0 {{ farads.P_TOP }}
CP_V1 V1 0 {{ farads.P_V1 }}
CP_A A 0 {{ farads.P_A }}
CP_CT CTB 0 {{ farads.P_CT }}

* Each switch is a conductance that follows its 0-to-1 control linearly. The sw model steps
* its conductance, and that stopped the transient with "timestep too small" at a reset edge.
{% for name, first, second, control in switches %}
B{{ name }} {{ first }} {{ second }} I = V({{ first }},{{ second }}) * ({{ options.g_on }} * V({{ control }}) + {{ options.g_off }})
{% endfor %}

* switch controls
{% for name, points in controls %}
V{{ name }} {{ name }} 0 PWL(
{% for time, value in points %}
+ {{ time }}p {{ value }}
{% endfor %}
+ )
{% endfor %}

* bottom-plate drivers and the plate of C_B
{% for name, points in drivers %}
V{{ name }} {{ name }} 0 PWL(
{% for time, value in points %}
+ {{ time }}p {{ value }}
{% endfor %}
+ )
{% endfor %}

* TOP is averaged over the end of each held code, because .meas prints only 7 digits
.control
set numdgt=15
tran {{ options.step }}p {{ stop }}p 0 {{ options.max_step }}p
{% for name, start, end in windows %}
let window = (time ge {{ start }}p) and (time le {{ end }}p)
let {{ name }} = mean(v(top) * window) / mean(window)
print {{ name }}
{% endfor %}
.endc

.end
