* {{ cell }} linearity: rendered by gilcap.dac.linearity_bench from linearity_bench.spice.j2
.include {{ header }}
.include {{ netlist }}
.option {{ options }}

* supplies
VVDD VDD 0 {{ vdd }}
VVREF VREF 0 {{ vref }}

* reset and code. D0 has a second source in series, so the AC runs can set it without the PWL.
VRST RST 0 PWL({% for time, value in reset %} {{ time }}n {{ value }}{% endfor %} )
{% for bit, points in data %}
VD{{ bit }} D{{ bit }} {{ "D0_DC" if bit == 0 else "0" }} PWL({% for time, value in points %} {{ time }}n {{ value }}{% endfor %} )
{% endfor %}
VD0_DC D0_DC 0 DC 0

XDUT {{ connections | join(" ") }} {{ cell }}
{% if load_ff %}
CLOAD TOP 0 {{ load_ff }}f
{% endif %}

* holds of TOP and the inner nets: a source through a small resistor for the AC runs, opened for
* the transient, because one circuit must serve both to keep the sample's mismatch
{% for net, bias in held %}
RH_{{ net }} {{ net }} H_{{ net }} {{ hold_ohm }}
VH_{{ net }} H_{{ net }} 0 DC {{ bias }} AC 0
{% endfor %}

.control
set numdgt=15

* capacitances in fF, one AC run for each set of driven nets
{% for run in ac_runs %}
alter VD0_DC dc={{ run.d0 }}
alter VH_BOT_CT dc={{ run.ct_bias }}
{% for net in run.driven %}
alter @VH_{{ net }}[acmag]=1
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for net, _ in held %}
let ac_{{ run.name }}_{{ net }} = imag(i(VH_{{ net }})) / (2 * pi * {{ frequency }}) * 1e15
print ac_{{ run.name }}_{{ net }}
{% endfor %}
{% for net in run.driven %}
alter @VH_{{ net }}[acmag]=0
{% endfor %}
{% endfor %}

* levels, each state after a reset or after the state before it
alter VD0_DC dc=0
alter VH_BOT_CT dc=0
{% for net, _ in held %}
alter RH_{{ net }} {{ open_ohm }}
{% endfor %}
tran {{ step }}n {{ stop }}n 0 {{ max_step }}n
{% for name, time in measures %}
meas tran m_{{ name }} find v(TOP) at={{ time }}n
let {{ name }} = m_{{ name }}
print {{ name }}
{% endfor %}
.endc

.end
