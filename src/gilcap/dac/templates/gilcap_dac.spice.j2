* {{ name }} on {{ kit.name }}: rendered by gilcap.dac.schematic from gilcap_dac.spice.j2
* {{ n_bits }}-bit reduced-capacitance DAC, {{ units }} units of a {{ side }} um side
.subckt {{ name }} VDD VSS VREF RST {{ data | join(" ") }} TOP

* capacitor array, C_C's bottom plate on VSS
XARRAY {{ array_nets | join(" ") }} gilcap_cap_array

* bottom-plate drivers, held on VSS while RSTD is high
{% for driver in drivers %}
XDRV{{ driver.label }} {{ driver.out }} {{ driver.data }} RSTD VREF VDD VSS {{ driver.cell }}
{% endfor %}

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

* D(0) gated by RSTD: D0G = D0 AND NOT RSTD
XGIN RSTD_B RSTD VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XGIP RSTD_B RSTD VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
XGAN1 D0G_B D0 GAND VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XGAN2 GAND RSTD_B VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XGAP1 D0G_B D0 VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
XGAP2 D0G_B RSTD_B VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}
XGON D0G D0G_B VSS VSS {{ logic.nmos }} w={{ um(logic.wn) }} l={{ um(logic.l) }}
XGOP D0G D0G_B VDD VDD {{ logic.pmos }} w={{ um(logic.wp) }} l={{ um(logic.l) }}

* Sd follows D0G, and the non-overlapping pair drives Sd1 and C_T's VSS NMOS
XSD A V1 D0G VDD VSS {{ switch_cell }}
XPAIR D0G SD1_EN CT_LOW VDD VSS {{ name }}_pair
XSD1 BOT_CT V1 SD1_EN VDD VSS {{ switch_cell }}
XCTL BOT_CT CT_LOW VSS VSS {{ logic.nmos }} w={{ um(ct_low.w) }} l={{ um(ct_low.l) }}
.ends {{ name }}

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
