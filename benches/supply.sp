* tsense_afe supply current at trim codes 0 and 63

xdut VDD VSS VBE VPH VPL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tsense_afe
vdd VDD 0 {vdd}
vss VSS 0 0

* trim code as a voltage, one bit a source
vcode code 0 0
bt0 TRIM0 0 v = v(VDD) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bt1 TRIM1 0 v = v(VDD) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 TRIM2 0 v = v(VDD) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 TRIM3 0 v = v(VDD) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 TRIM4 0 v = v(VDD) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 TRIM5 0 v = v(VDD) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

.control
dc vcode 0 63 63
let idd = -i(vdd) * 1e6
let idd0_ua = idd[0]
let idd63_ua = idd[1]
let idd_ua = idd0_ua
if idd63_ua > idd0_ua
  let idd_ua = idd63_ua
end
print idd_ua idd0_ua idd63_ua
.endc
.end
