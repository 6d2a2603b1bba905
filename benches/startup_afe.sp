* tsense_afe start-up from the zero-current state at trim code 0

xdut VDD VSS VBE VPH VPL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tsense_afe
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vss VSS 0 0
vt0 TRIM0 0 0
vt1 TRIM1 0 0
vt2 TRIM2 0 0
vt3 TRIM3 0 0
vt4 TRIM4 0 0
vt5 TRIM5 0 0

* The gate line is tied to the supply through the ramp and let go when it ends, so every
* mirror is off when the start-up takes over. The switch is open in the op.
vhold hold 0 dc 0 pwl(0 1 10u 1 10.1u 0)
shold VDD xdut.vgp hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15

* thermal voltage at the run temperature
bvt vt 0 v = 8.617333262e-5 * (temper + 273.15)
rvt vt 0 1e9

.control
* The trim bench's recipe for the operating point. A direct Newton start of the extracted loop
* at ss_cold and 27 C stepped a res_xhigh_po body past 1e217 V, an ngspice error that voids
* the run, before gmin stepping found the regulating state.
option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14
op
let vbe_dc = v(VBE)

* At the configuration's reltol of 1e-5 the step of the re-sized block collapsed to about 10 ns
* after 267 us at tt and 125 C, with no node moving, and a run took over 20 minutes. The
* transient runs at reltol 1e-4, which moves VBE by some 40 uV against the 0.34 mV band
* at 125 C, and takes about 30 s.
option reltol=1e-4 klu
tran 0.1u 300u 0 0.2u uic

* Q_S is diode-connected and fed from a copy of I_bias, so I_bias within 1 % of its DC value
* puts VBE within VT ln(1.01) of its own. A run that never settles reads 300 us.
let band = v(vt)[0] * ln(1.01)
let outside = abs(v(VBE) - op1.vbe_dc) gt band
let startup_us = vecmax(outside * time) * 1e6

let vbe_dc_v = op1.vbe_dc
let vbe_end_v = v(VBE)[length(time) - 1]
print startup_us vbe_dc_v vbe_end_v
.endc
.end
