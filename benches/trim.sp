* two-pass trim of tsense_afe
* Written by `reify-trim` (src/reify_trim/trim.py) from design/tsense.toml; do not edit.
* Command: reify-trim trim --design design/tsense.toml

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* trim code as a voltage, one driver per bit
vcode trim_code 0 26
btrim0 TRIM0 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 1) - 2 * floor((v(trim_code) + 0.5) / 2))
btrim1 TRIM1 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 2) - 2 * floor((v(trim_code) + 0.5) / 4))
btrim2 TRIM2 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 4) - 2 * floor((v(trim_code) + 0.5) / 8))
btrim3 TRIM3 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 8) - 2 * floor((v(trim_code) + 0.5) / 16))
btrim4 TRIM4 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 16) - 2 * floor((v(trim_code) + 0.5) / 32))
btrim5 TRIM5 0 v = {vdd} * (floor((v(trim_code) + 0.5) / 32) - 2 * floor((v(trim_code) + 0.5) / 64))

xdut VDD VSS VBE VPH VPL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tsense_afe

* simulation temperature, to check where each analysis ran
btemp sim_temp 0 v = temper

.control
* Under signoff's hsa mode nearly every op and sweep point of the block falls back to
* gmin stepping from scratch, and a plain Newton op from nothing can overflow the kit's
* resistor expressions under mismatch, so the ops go straight to gmin stepping
* (noopiter). Gmin steps of three and 1e14 ohm from every node to ground (rshunt, which
* moved VBE by 0.1 uV and dVBE by 0.06 uV at -40 C) make the runs faster.
* A few Monte Carlo samples still land an op or a sweep point on a false solution, which
* is not a state of the circuit: node A of the bias loop sits near -100 kV, where the
* voltage factor of the kit's res_xhigh_po body crosses zero (near 139 V a segment), and
* the supply draws mA. Such an analysis is solved again with another gmin schedule, and a
* run whose analysis still draws more than 100 uA fails with its sample named.
option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14

* output trim: untrimmed pass at the trim temperature
set temp = 65
set low = 0
set high = 63
while $high - $low > 1
  let middle = floor(($low + $high) / 2)
  set middle = "$&middle"
  alter vcode dc = $middle
  op
  if abs(i(vdd)) > 100e-6
    echo Note: an op of the code search drew more than 100 uA and is solved again with gminfactor=2
    option gminfactor=2
    op
    option gminfactor=3
  end
  if abs(i(vdd)) > 100e-6
    echo Note: an op of the code search drew more than 100 uA and is solved again with gminfactor=5
    option gminfactor=5
    op
    option gminfactor=3
  end
  if abs(i(vdd)) > 100e-6
    echo Note: an op of the code search drew more than 100 uA and is solved again with gminfactor=1.5
    option gminfactor=1.5
    op
    option gminfactor=3
  end
  if abs(i(vdd)) > 100e-6
    echo Error: an op of the code search drew more than 100 uA, a false solution
    quit 1
  end
  if abs(v(sim_temp) - 65) > 1e-6
    echo Error: the code search did not run at 65 C
    quit 1
  end
  if 623.9906 * 12.26773 * (v(vph) - v(vpl)) / ((v(vbe)) + 12.26773 * (v(vph) - v(vpl))) + (-292.3669) > 65
    set low = $middle
  else
    set high = $middle
  end
end
alter vcode dc = $low
op
if abs(i(vdd)) > 100e-6
  echo Note: the op at the code below the aim drew more than 100 uA and is solved again with gminfactor=2
  option gminfactor=2
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the op at the code below the aim drew more than 100 uA and is solved again with gminfactor=5
  option gminfactor=5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the op at the code below the aim drew more than 100 uA and is solved again with gminfactor=1.5
  option gminfactor=1.5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Error: the op at the code below the aim drew more than 100 uA, a false solution
  quit 1
end
set below = $curplot
alter vcode dc = $high
op
if abs(i(vdd)) > 100e-6
  echo Note: the op at the code above the aim drew more than 100 uA and is solved again with gminfactor=2
  option gminfactor=2
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the op at the code above the aim drew more than 100 uA and is solved again with gminfactor=5
  option gminfactor=5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the op at the code above the aim drew more than 100 uA and is solved again with gminfactor=1.5
  option gminfactor=1.5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Error: the op at the code above the aim drew more than 100 uA, a false solution
  quit 1
end
set above = $curplot
alter vcode dc = 26
op
if abs(i(vdd)) > 100e-6
  echo Note: the op at the nominal code drew more than 100 uA and is solved again with gminfactor=2
  option gminfactor=2
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the op at the nominal code drew more than 100 uA and is solved again with gminfactor=5
  option gminfactor=5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the op at the nominal code drew more than 100 uA and is solved again with gminfactor=1.5
  option gminfactor=1.5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Error: the op at the nominal code drew more than 100 uA, a false solution
  quit 1
end
set nominal = $curplot
let vbe_below_v = {$below}.v(vbe)
let dvbe_below_v = {$below}.v(vph) - {$below}.v(vpl)
let vbe_above_v = {$above}.v(vbe)
let dvbe_above_v = {$above}.v(vph) - {$above}.v(vpl)
let code_below = $low
let code = $low
let reading_below_c = 623.9906 * 12.26773 * (dvbe_below_v) / ((vbe_below_v) + 12.26773 * (dvbe_below_v)) + (-292.3669)
let reading_above_c = 623.9906 * 12.26773 * (dvbe_above_v) / ((vbe_above_v) + 12.26773 * (dvbe_above_v)) + (-292.3669)
if abs(reading_above_c - 65) < abs(reading_below_c - 65)
  let code = $high
end
let step_v = vbe_above_v - vbe_below_v
let vbe_untrimmed_v = {$nominal}.v(vbe)
set codes = $curplot

* output trim: chosen code, op before leaving the first pass
alter vcode dc = code
op
if abs(i(vdd)) > 100e-6
  echo Note: the first pass drew more than 100 uA and is solved again with gminfactor=2
  option gminfactor=2
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the first pass drew more than 100 uA and is solved again with gminfactor=5
  option gminfactor=5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the first pass drew more than 100 uA and is solved again with gminfactor=1.5
  option gminfactor=1.5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Error: the first pass drew more than 100 uA, a false solution
  quit 1
end
set first = $curplot

* output trim: trimmed pass, temperature sweep, then op at the trim temperature
* ngspice logs a temperature sweep at the temperature set before it, and signoff takes
* a run logged at 65 C alone for a deck that overrides the corner, so the sweep starts
* from its own first point.
set temp = -40
dc temp -40 125 15
if vecmax(abs(i(vdd))) > 100e-6
  echo Note: a point of the temperature sweep drew more than 100 uA and is solved again with gminfactor=2
  option gminfactor=2
  dc temp -40 125 15
  option gminfactor=3
end
if vecmax(abs(i(vdd))) > 100e-6
  echo Note: a point of the temperature sweep drew more than 100 uA and is solved again with gminfactor=5
  option gminfactor=5
  dc temp -40 125 15
  option gminfactor=3
end
if vecmax(abs(i(vdd))) > 100e-6
  echo Note: a point of the temperature sweep drew more than 100 uA and is solved again with gminfactor=1.5
  option gminfactor=1.5
  dc temp -40 125 15
  option gminfactor=3
end
if vecmax(abs(i(vdd))) > 100e-6
  echo Error: a point of the temperature sweep drew more than 100 uA, a false solution
  quit 1
end
set sweep = $curplot
if length(v(vbe)) <> 12
  echo Error: the temperature sweep gave a length other than 12
  quit 1
end
let planned = vector(12) * 15 + (-40)
if vecmax(abs(v(sim_temp) - planned)) > 1e-6
  echo Error: the temperature sweep did not run from -40 to 125 C in 15 C steps
  quit 1
end
set temp = 65
op
if abs(i(vdd)) > 100e-6
  echo Note: the trimmed op drew more than 100 uA and is solved again with gminfactor=2
  option gminfactor=2
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the trimmed op drew more than 100 uA and is solved again with gminfactor=5
  option gminfactor=5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Note: the trimmed op drew more than 100 uA and is solved again with gminfactor=1.5
  option gminfactor=1.5
  op
  option gminfactor=3
end
if abs(i(vdd)) > 100e-6
  echo Error: the trimmed op drew more than 100 uA, a false solution
  quit 1
end
if abs(v(sim_temp) - 65) > 1e-6
  echo Error: the trimmed op did not run at 65 C
  quit 1
end

* output trim: figures
let trim_temp_c = 65
let alpha = 12.26773
let a_k = 623.9906
let b_c = -292.3669
let code = {$codes}.code
let code_below = {$codes}.code_below
let vbe_untrimmed_v = {$codes}.vbe_untrimmed_v
let step_v = {$codes}.step_v
let vbe_below_v = {$codes}.vbe_below_v
let vbe_above_v = {$codes}.vbe_above_v
let dvbe_below_v = {$codes}.dvbe_below_v
let dvbe_above_v = {$codes}.dvbe_above_v
let reading_below_c = {$codes}.reading_below_c
let reading_above_c = {$codes}.reading_above_c
let vbe_trim_op1_v = {$first}.v(vbe)
let vbe_trim_op2_v = v(vbe)
let same_sample_uv = (vbe_trim_op2_v - vbe_trim_op1_v) * 1e6
let vbe_at_m40_v = {$sweep}.v(vbe)[0]
let dvbe_at_m40_v = {$sweep}.v(vph)[0] - {$sweep}.v(vpl)[0]
let vbe_at_m25_v = {$sweep}.v(vbe)[1]
let dvbe_at_m25_v = {$sweep}.v(vph)[1] - {$sweep}.v(vpl)[1]
let vbe_at_m10_v = {$sweep}.v(vbe)[2]
let dvbe_at_m10_v = {$sweep}.v(vph)[2] - {$sweep}.v(vpl)[2]
let vbe_at_5_v = {$sweep}.v(vbe)[3]
let dvbe_at_5_v = {$sweep}.v(vph)[3] - {$sweep}.v(vpl)[3]
let vbe_at_20_v = {$sweep}.v(vbe)[4]
let dvbe_at_20_v = {$sweep}.v(vph)[4] - {$sweep}.v(vpl)[4]
let vbe_at_35_v = {$sweep}.v(vbe)[5]
let dvbe_at_35_v = {$sweep}.v(vph)[5] - {$sweep}.v(vpl)[5]
let vbe_at_50_v = {$sweep}.v(vbe)[6]
let dvbe_at_50_v = {$sweep}.v(vph)[6] - {$sweep}.v(vpl)[6]
let vbe_at_65_v = {$sweep}.v(vbe)[7]
let dvbe_at_65_v = {$sweep}.v(vph)[7] - {$sweep}.v(vpl)[7]
let vbe_at_80_v = {$sweep}.v(vbe)[8]
let dvbe_at_80_v = {$sweep}.v(vph)[8] - {$sweep}.v(vpl)[8]
let vbe_at_95_v = {$sweep}.v(vbe)[9]
let dvbe_at_95_v = {$sweep}.v(vph)[9] - {$sweep}.v(vpl)[9]
let vbe_at_110_v = {$sweep}.v(vbe)[10]
let dvbe_at_110_v = {$sweep}.v(vph)[10] - {$sweep}.v(vpl)[10]
let vbe_at_125_v = {$sweep}.v(vbe)[11]
let dvbe_at_125_v = {$sweep}.v(vph)[11] - {$sweep}.v(vpl)[11]
let errors = vector(12)
let err_at_m40_c = 623.9906 * 12.26773 * (dvbe_at_m40_v) / ((vbe_at_m40_v) + 12.26773 * (dvbe_at_m40_v)) + (-292.3669) - (-40)
let errors[0] = err_at_m40_c
let err_at_m25_c = 623.9906 * 12.26773 * (dvbe_at_m25_v) / ((vbe_at_m25_v) + 12.26773 * (dvbe_at_m25_v)) + (-292.3669) - (-25)
let errors[1] = err_at_m25_c
let err_at_m10_c = 623.9906 * 12.26773 * (dvbe_at_m10_v) / ((vbe_at_m10_v) + 12.26773 * (dvbe_at_m10_v)) + (-292.3669) - (-10)
let errors[2] = err_at_m10_c
let err_at_5_c = 623.9906 * 12.26773 * (dvbe_at_5_v) / ((vbe_at_5_v) + 12.26773 * (dvbe_at_5_v)) + (-292.3669) - (5)
let errors[3] = err_at_5_c
let err_at_20_c = 623.9906 * 12.26773 * (dvbe_at_20_v) / ((vbe_at_20_v) + 12.26773 * (dvbe_at_20_v)) + (-292.3669) - (20)
let errors[4] = err_at_20_c
let err_at_35_c = 623.9906 * 12.26773 * (dvbe_at_35_v) / ((vbe_at_35_v) + 12.26773 * (dvbe_at_35_v)) + (-292.3669) - (35)
let errors[5] = err_at_35_c
let err_at_50_c = 623.9906 * 12.26773 * (dvbe_at_50_v) / ((vbe_at_50_v) + 12.26773 * (dvbe_at_50_v)) + (-292.3669) - (50)
let errors[6] = err_at_50_c
let err_at_65_c = 623.9906 * 12.26773 * (dvbe_at_65_v) / ((vbe_at_65_v) + 12.26773 * (dvbe_at_65_v)) + (-292.3669) - (65)
let errors[7] = err_at_65_c
let err_at_80_c = 623.9906 * 12.26773 * (dvbe_at_80_v) / ((vbe_at_80_v) + 12.26773 * (dvbe_at_80_v)) + (-292.3669) - (80)
let errors[8] = err_at_80_c
let err_at_95_c = 623.9906 * 12.26773 * (dvbe_at_95_v) / ((vbe_at_95_v) + 12.26773 * (dvbe_at_95_v)) + (-292.3669) - (95)
let errors[9] = err_at_95_c
let err_at_110_c = 623.9906 * 12.26773 * (dvbe_at_110_v) / ((vbe_at_110_v) + 12.26773 * (dvbe_at_110_v)) + (-292.3669) - (110)
let errors[10] = err_at_110_c
let err_at_125_c = 623.9906 * 12.26773 * (dvbe_at_125_v) / ((vbe_at_125_v) + 12.26773 * (dvbe_at_125_v)) + (-292.3669) - (125)
let errors[11] = err_at_125_c
let err_hi_c = vecmax(errors)
let err_lo_c = vecmin(errors)

* output trim: the passes must have seen the same mismatch sample
if abs(same_sample_uv) > 10
  print vbe_trim_op1_v vbe_trim_op2_v same_sample_uv
  echo Error: VBE at the trim temperature moved by more than 10 uV between the passes of the output trim so they did not see the same sample
  quit 1
end
print code err_hi_c err_lo_c vbe_untrimmed_v step_v vbe_trim_op1_v vbe_trim_op2_v same_sample_uv
print alpha a_k b_c trim_temp_c code_below vbe_below_v vbe_above_v dvbe_below_v
print dvbe_above_v reading_below_c reading_above_c
print err_at_m40_c vbe_at_m40_v dvbe_at_m40_v
print err_at_m25_c vbe_at_m25_v dvbe_at_m25_v
print err_at_m10_c vbe_at_m10_v dvbe_at_m10_v
print err_at_5_c vbe_at_5_v dvbe_at_5_v
print err_at_20_c vbe_at_20_v dvbe_at_20_v
print err_at_35_c vbe_at_35_v dvbe_at_35_v
print err_at_50_c vbe_at_50_v dvbe_at_50_v
print err_at_65_c vbe_at_65_v dvbe_at_65_v
print err_at_80_c vbe_at_80_v dvbe_at_80_v
print err_at_95_c vbe_at_95_v dvbe_at_95_v
print err_at_110_c vbe_at_110_v dvbe_at_110_v
print err_at_125_c vbe_at_125_v dvbe_at_125_v

.endc
.end
