core forced out of regulation twice after release, vdd held at the corner's supply, code 00h
* the top level is wired out by hand so that the testbench can reach vpb. With VREF down the comparator's
* reference falls with it and the regulation detectors keep their state, so only the collapse test can reset
.options method=gear reltol=1e-4
Xcore vdd 0 vref vref vpb ina inb emit reg core
Xpor vdd 0 vddl vref vpb reg rstb sel2 sel3 sel4 sel5 release por
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
Rload vref 0 1Meg
Cload vref 0 2p
Crstb rstb 0 20f
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 {vddl}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

* VREF shorted to ground through 100 ohm from 80 to 90 us, then vpb pulled to vdd from 140 to 150 us,
* which leaves the core in its zero-current state
Vshort short 0 pwl(0 0 80u 0 80.01u 1 90u 1 90.01u 0)
Sshort vref 0 short 0 forceswitch
Vzero zero 0 pwl(0 0 140u 0 140.01u 1 150u 1 150.01u 0)
Szero vpb vdd zero 0 forceswitch
.model forceswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13

.control
tran 0.1u 220u 0 0.2u uic
wrdata collapse_wave.txt v(vref) v(rstb)
.endc
.end
