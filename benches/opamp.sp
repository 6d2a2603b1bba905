* tsense_opamp open-loop gain at the bias loop's own operating point

* The loop runs beside the opamp under test and sets its operating point in the same run:
* the inputs sit at the loop's common mode (the Q2 emitter, node B), the bias lines are the
* loop's, and a DC source in series with the feedback inductor holds the output at the loop's
* gate line rather than at the common mode.
vdd vdd 0 {vdd}
xloop vdd 0 vgp vcp tsense_bias

ecm cm 0 xloop.b 0 1
evb vb 0 vgp 0 1
evc vc 0 vcp 0 1

vin inp cm dc 0 ac 1
vidd vdd vdd_dut 0
xdut vdd_dut 0 inp inn out vb vc tsense_opamp

* The inductor is a short at DC and open far above 1e-9 Hz, and the capacitor grounds the
* inverting input for AC, so the AC run at 1 mHz reads the open-loop gain.
lfb out fb 1e15
eofs fb inn vgp cm 1
cac inn 0 1

.control
* The trim bench's recipe for the operating point. Without it the op of the re-sized loop
* diverged to NaN at tt and 27 C and in samples 9 and 30, and each failed run took about
* 9 minutes. The 1e-14 S shunt on every node moves the offset by about 0.01 uV there.
option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14
op
let out_v = v(out)
let gate_v = v(vgp)
let cm_v = v(cm)
* INP sits at cm and INN at out - (vgp - cm), so INN - INP = out - vgp. An ideal opamp
* would hold that at zero, so the figure is the input offset as a source in series with INP.
let offset_mv = 1000 * (v(out) - v(vgp))
let idd_ua = 1e6 * i(vidd)
print out_v gate_v cm_v offset_mv idd_ua
ac lin 1 1e-3 1e-3
let gain_db = vdb(out)
print gain_db
.endc
.end
