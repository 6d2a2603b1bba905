* tsense_bias supply current

xdut VDD VSS VGP VCP tsense_bias
vdd VDD 0 {vdd}
vss VSS 0 0

.control
op
let idd_ua = -i(vdd) * 1e6
let drop_mv = (v(xdut.a) - v(xdut.e1)) * 1e3
let gate_v = v(VGP)
print idd_ua drop_mv gate_v
.endc
.end
