* {{ name }} on {{ kit.name }}: rendered by gilcap.dac.schematic from gilcap_dac.spice.j2
* {{ n_bits }}-bit reduced-capacitance DAC, {{ units }} units of a {{ side }} um side
.subckt {{ name }} VDD VSS VREF RST {{ data | join(" ") }} TOP

* capacitor array, C_C's bottom plate on VSS
XARRAY {{ array_nets | join(" ") }} gilcap_cap_array

* bottom-plate drivers, held on VSS while RSTD is high
{% for driver in drivers %}
XDRV{{ driver.label }} {{ driver.out }} {{ driver.data }} RSTD VREF VDD VSS {{ driver.cell }}
{% endfor %}

* reset devices, the RSTD delay, Sd, Sd1 and C_T's plate
XCTRL TOP V1 A BOT_CT RST RSTD D0 VDD VSS {{ name }}_ctrl
.ends {{ name }}

{% block ctrl %}
* {{ name }}_ctrl on {{ kit.name }}: rendered by gilcap.dac.schematic from gilcap_dac.spice.j2
.subckt {{ name }}_ctrl TOP V1 A BOT_CT RST RSTD D0 VDD VSS

* reset of TOP, V1 and C_A's plate
XRTOP TOP RST VSS VSS {{ logic.nmos }} w={{ um(reset.top_w) }} l={{ um(reset.l) }}
XRV1 V1 RST VSS VSS {{ logic.nmos }} w={{ um(reset.w) }} l={{ um(reset.l) }}
XRA A RST VSS VSS {{ logic.nmos }} w={{ um(reset.w) }} l={{ um(reset.l) }}

* RSTD: RST delayed, so the drivers move only after the reset devices have opened
{% for stage in delay_stages %}
XDN{{ loop.index0 }} {{ stage.output }} {{ stage.input }} VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XDP{{ loop.index0 }} {{ stage.output }} {{ stage.input }} VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
{% if stage.loaded %}
XDC{{ loop.index0 }} VSS {{ stage.output }} VSS VSS {{ logic.nmos }} w={{ um(delay.load_w) }} l={{ um(delay.load_l) }}
{% endif %}
{% endfor %}

* Sd follows D0, and the non-overlapping pair drives Sd1 and C_T's VSS NMOS. D0 is not gated by the
* reset: a code held while RST falls has already joined C_A's and C_T's plates to V1, which the reset
* holds on VSS, so nothing on V1 moves when RSTD frees the drivers.
XSD A V1 D0 VDD VSS {{ sd_cell }}
XPAIR D0 SD1_EN CT_LOW VDD VSS {{ name }}_pair
XSD1 BOT_CT V1 SD1_EN VDD VSS {{ sd1_cell }}
XCTL BOT_CT CT_LOW VSS VSS {{ logic.nmos }} w={{ um(ct_low.w) }} l={{ um(ct_low.l) }}
.ends {{ name }}_ctrl

* {{ name }}_pair: OUT follows IN and OUT_B is its complement, never both high
.subckt {{ name }}_pair IN OUT OUT_B VDD VSS
XIN IN_B IN VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XIP IN_B IN VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}

* OUT = NOR(IN_B, OUT_B)
XON1 OUT IN_B VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XON2 OUT OUT_B VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XOP1 NOR_OUT IN_B VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
XOP2 OUT OUT_B NOR_OUT VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}

* OUT_B = NOR(IN, OUT)
XBN1 OUT_B IN VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XBN2 OUT_B OUT VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XBP1 NOR_OUT_B IN VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
XBP2 OUT_B OUT NOR_OUT_B VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
.ends {{ name }}_pair
{% endblock %}
