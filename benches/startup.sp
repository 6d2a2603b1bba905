* tsense_bias start-up from the zero-current state

xdut VDD VSS VGP VCP tsense_bias
vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vss VSS 0 0

* The gate line is tied to the supply through the ramp and let go when it ends, so every
* mirror is off when the start-up takes over. The switch is open in the op.
vhold hold 0 dc 0 pwl(0 1 10u 1 10.1u 0)
shold VDD VGP hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
* The trim bench's recipe for the operating point. A direct Newton start of the extracted loop
* at ss_cold and 27 C stepped a res_xhigh_po body past 1e217 V, an ngspice error that voids
* the run, before gmin stepping found the regulating state.
option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14
op
let drop_dc = v(xdut.a) - v(xdut.e1)

* At the configuration's reltol of 1e-5 the step of the re-sized block collapsed to about 10 ns
* after 267 us at tt and 125 C, with no node moving, and a run took over 20 minutes. The
* transient runs at reltol 1e-4, which leaves the drop up to 0.25 % off its DC value at the end,
* against the 1 % band, and takes about 10 s.
option reltol=1e-4 klu
tran 0.1u 300u 0 0.2u uic

* I_bias from the drop across R_bias, so the resistor value cancels in the ratio. A run that
* never settles reads 300 us.
let drop = v(xdut.a) - v(xdut.e1)
let outside = abs(drop / op1.drop_dc - 1) gt 0.01
let startup_us = vecmax(outside * time) * 1e6

* Gate of the pull-down after 250 us. Its current is not read, because an extracted netlist
* renames the device; on the schematic at ff_hot and 125 C the gate sat at 0.31 mV with
* 0.04 nA through the device.
let late = time ge 250u
let pulldown_gate_v = vecmax(abs(v(xdut.suo)) * late)

let drop_dc_mv = op1.drop_dc * 1e3
let drop_end_mv = drop[length(time) - 1] * 1e3
print startup_us pulldown_gate_v drop_dc_mv drop_end_mv
.endc
.end
