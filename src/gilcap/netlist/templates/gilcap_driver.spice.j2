* {{ name }} on {{ kit.name }}: rendered by gilcap.netlist from gilcap_driver.spice.j2
.subckt {{ name }} OUT D HOLD VREF VDD VSS

* HOLD_B, and X = NOT (D AND HOLD_B)
XHN HOLD_B HOLD VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XHP HOLD_B HOLD VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}
XAN1 X D NAND VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XAN2 NAND HOLD_B VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XAP1 X D VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}
XAP2 X HOLD_B VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}
XON ON X VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XOP ON X VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}

* non-overlapping pair: EN_REF = NOR(X, EN_LOW), EN_LOW = NOR(ON, EN_REF)
XRN1 EN_REF X VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XRN2 EN_REF EN_LOW VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XRP1 NOR_REF X VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}
XRP2 EN_REF EN_LOW NOR_REF VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}
XLN1 EN_LOW ON VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XLN2 EN_LOW EN_REF VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XLP1 NOR_LOW ON VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}
XLP2 EN_LOW EN_REF NOR_LOW VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}

* gate of the PMOS to VREF
XBN EN_REF_B EN_REF VSS VSS {{ logic_nmos }} w={{ um(logic_wn) }} l={{ um(logic_l) }}
XBP EN_REF_B EN_REF VDD VDD {{ logic_pmos }} w={{ um(logic_wp) }} l={{ um(logic_l) }}

* output: transmission gate from VREF and NMOS to VSS, {{ fingers }} finger{{ "s" if fingers > 1 else "" }} each
{% for finger in range(fingers) %}
XTN{{ finger }} VREF EN_REF OUT VSS {{ gate_nmos }} w={{ um(finger_wn) }} l={{ um(l) }}
XTP{{ finger }} VREF EN_REF_B OUT VDD {{ gate_pmos }} w={{ um(finger_wp) }} l={{ um(l) }}
XL{{ finger }} OUT EN_LOW VSS VSS {{ logic_nmos }} w={{ um(finger_wl) }} l={{ um(logic_l) }}
{% endfor %}
.ends {{ name }}
