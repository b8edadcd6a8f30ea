error amplifier loop gain, tian's method, loop broken between the amplifier output and its loads
* the top level wired out by hand so that the probe can sit between core's vref and vcore
.include cells/por.spice
.include cells/trim.spice
Xcore vdd 0 vamp vref vpb ina inb emit reg core
Xpor vdd 0 vddl vref vpb reg rstb sel2 sel3 sel4 sel5 release por
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k
Vprobe vref vamp dc 0 ac 1
Iprobe 0 vamp dc 0 ac 0

.control
* the operating point comes from a transient, because newton and gmin stepping can settle on a
* false solution of the resistor model. The ac figures follow the transient's step (a 200 ns step moved the
* phase margin by 1.2 degrees), so the step stays at 10 ns. The transient runs twice, once for each
* injection, so it is held to 20 us: at ss_cold and 1.8 V that gives a margin 0.3 degrees under a 30 us
* transient's, for a third less time.
optran 0 0 0 10n 20u 0
* each analysis repeats the transient, so the operating point is kept from the first ac (plot op1)
option keepopinfo

* voltage injection
ac dec 20 10 100meg
let vref_op = op1.v(vref)
echo "vref_op = $&vref_op"
let tv = -v(vamp)/v(vref)

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 20 10 100meg
let ti = (1 + i(Vprobe))/(-i(Vprobe))

let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac f_cross_hz when gain_db=0 fall=1
meas ac phase_cross find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + phase_cross
* a margin is only reported for an operating point that regulates
if ac1.vref_op > 1.1 and ac1.vref_op < 1.3
echo "pm_deg = $&pm_deg"
end
.endc
.end
