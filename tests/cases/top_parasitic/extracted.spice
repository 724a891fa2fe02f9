* a small netlist in the form that signoff extract writes, for tests/test_top_parasitic.py
.subckt case TOP V1 BOT_C1 BOT_C2 RST VSS
X0 TOP BOT_C1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 TOP BOT_C2 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X3 VSS RST TOP VSS sky130_fd_pr__nfet_01v8 ad=0.285 pd=2.57 as=0.285 ps=2.57 w=1 l=0.15
X4 v1 RST VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
Cw0 BOT_C1 TOP 2.5e-15
Cw1 BOT_C2 TOP 2.25f
Cw2 TOP VSS 8.85138e-14
Cw3 VSS TOP 1.5e-15
Cw4 top v1 0.5e-15
Cw5 TOP_R3 TOP 4e-15
Cw6 TOP_R3 vss 1e-15
Cw7 BOT_C1 VSS 1.0823e-14
.ends case
