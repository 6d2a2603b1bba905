* PTAT unit current of tsense_ptat, its cells wired as in tsense_afe

vdd VDD 0 {vdd}
vss VSS 0 0

* trim code at the design file's nominal code, one driver per bit
vcode trim_code 0 26
btrim0 TRIM0 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 1) - 2 * floor((v(trim_code) + 0.5) / 2))
btrim1 TRIM1 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 2) - 2 * floor((v(trim_code) + 0.5) / 4))
btrim2 TRIM2 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 4) - 2 * floor((v(trim_code) + 0.5) / 8))
btrim3 TRIM3 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 8) - 2 * floor((v(trim_code) + 0.5) / 16))
btrim4 TRIM4 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 16) - 2 * floor((v(trim_code) + 0.5) / 32))
btrim5 TRIM5 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 32) - 2 * floor((v(trim_code) + 0.5) / 64))

xbias VDD VSS VGP VCP tsense_bias
xptat VDD VSS VGP VCP PH PL tsense_ptat
xtrim VDD VSS VGP VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBE VBD tsense_trim
xpnp VSS VPH VPL VBE VBD tsense_pnp_array

* PTAT outputs to the PNP array through 0 V sources
vsense_high PH VPH 0
vsense_low PL VPL 0

.control
op

* one unit on the low side, r units on the high side
let r = 8
let ip_na = i(vsense_low) * 1e9
let ip_high_na = i(vsense_high) * 1e9 / r
print ip_na ip_high_na
.endc
.end
