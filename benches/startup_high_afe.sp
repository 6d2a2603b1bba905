* tsense_afe start-up from the high-current state at trim code 0

xdut VDD VSS VBE VPH VPL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tsense_afe
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vss VSS 0 0
vt0 TRIM0 0 0
vt1 TRIM1 0 0
vt2 TRIM2 0 0
vt3 TRIM3 0 0
vt4 TRIM4 0 0
vt5 TRIM5 0 0

* The gate line is held at 0 V through the ramp, so every mirror is fully on, and let go when
* the ramp ends. The switch is open in the op.
vhold hold 0 dc 0 pwl(0 1 10u 1 10.1u 0)
shold VSS xdut.vgp hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
* The trim bench's recipe for the operating point. A direct Newton start of the extracted loop
* at ss_cold and 27 C stepped a res_xhigh_po body past 1e217 V, an ngspice error that voids
* the run, before gmin stepping found the regulating state.
option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14
op
let drop_dc = v(xdut.xbias.a) - v(xdut.xbias.e1)

* At the configuration's reltol of 1e-5 a run of the re-sized block at tt or ff and 125 C went
* on for minutes, as in the start-up bench. The transient runs at reltol 1e-4, which moves
* the 50 mV drop by some 5 uV against the 1 % band, and takes about 15 s.
option reltol=1e-4 klu
tran 0.1u 200u 0 0.2u uic

* I_bias from the drop across R_bias, so the resistor value cancels in the ratio
let drop = v(xdut.xbias.a) - v(xdut.xbias.e1)
let drop_end = drop[length(time) - 1]
let ibias_err_pct = 100 * (drop_end / op1.drop_dc - 1)
let drop_dc_mv = op1.drop_dc * 1e3
let drop_end_mv = drop_end * 1e3
print ibias_err_pct drop_dc_mv drop_end_mv
.endc
.end
