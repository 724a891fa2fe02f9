* unitcap_least: small-signal capacitance of the MIM unit at its least side, seen from TOP, BOT grounded
xdut top 0 gilcap_mim_unit_min
vtop top 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let c_ff = imag(-i(vtop)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
