* top level wired out by hand so that a testbench can hold vpb at vdd and vref at 0 v
* gear and a tight tolerance, because a large step can land on a false solution of the resistor model
.options method=gear reltol=1e-4
Xcore vdd 0 vref vref vpb ina inb emit reg core
Xpor vdd 0 vddl vref vpb reg rstb sel2 sel3 sel4 sel5 release por
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vddl}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

* hold switches open at 20 us, after the supply and the start-up node ng have settled
Vhold hold 0 pwl(0 1 20u 1 20.01u 0)
Shold_vpb vpb vdd hold 0 holdswitch
Shold_vref vref 0 hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e13
