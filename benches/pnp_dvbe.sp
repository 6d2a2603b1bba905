* PTAT pair of the PNP array: dVBE at I_P and 8 I_P against VT ln 8

xdut VSS VPH VPL VBE VBD tsense_pnp_array
vss VSS 0 0
iph 0 VPH 800n
ipl 0 VPL 100n
ibe 0 VBE 200n
ibd 0 VBD 200n

* thermal voltage of the simulation temperature
bvt vt 0 v = 8.617333262e-5 * (temper + 273.15)
rvt vt 0 1e9

.control
op
let dvbe = v(VPH) - v(VPL)
let ideal = v(vt) * ln(8)
let dvbe_mv = dvbe * 1e3
let ideal_mv = ideal * 1e3
let dvbe_err_pct = (dvbe / ideal - 1) * 100
print dvbe_mv ideal_mv dvbe_err_pct
.endc
.end
