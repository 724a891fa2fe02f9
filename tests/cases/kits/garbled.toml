# A kit file cut short inside a table header
name = "sky130A"
tag = "sky130"

[devices
nmos = "sky130_fd_pr__nfet_01v8"
