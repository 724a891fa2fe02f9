* a small netlist in the form that signoff extract writes, for tests/test_v1_parasitic.py
.subckt case TOP V1 BOT_CT BOT_CA BOT_CB BOT_CC VSS
X0 TOP BOT_CT sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 TOP BOT_CA sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 v1 BOT_CB sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 v1 BOT_CC sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 V1 VSS 5e-15
Cw1 BOT_CB v1 2.4f
Cw2 v1 BOT_CC 2.5e-15
Cw3 TOP v1 0.5e-15
Cw4 BOT_CA BOT_CT 5.7e-15
Cw5 VSS BOT_CT 5.75e-15
Cw6 BOT_CA vss 4.4e-15
Cw7 BOT_CT_TRACK BOT_CT 1e-15
Cw8 BOT_CT_TRACK VSS 4.25e-15
Cw9 TOP BOT_CT 2.5e-15
Cw10 BOT_C1 BOT_CT 1.75e-15
Cw11 BOT_CA BOT_CB 1.6e-15
.ends case
