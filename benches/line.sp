line regulation, vdd held at 1.8, 1.55, 1.8, 3.3 and 5.5 v, code 00h
.include cells/nitstay.spice
* gear and a tight tolerance, because a large step while the core settles can land on a false solution of the
* resistor model near -200 v (ss_cold)
.options method=gear reltol=1e-4
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd_source 0 pwl(0 0 10u 1.8 50u 1.8 60u 1.55 90u 1.55 100u 1.8 130u 1.8 140u 3.3 170u 3.3 180u 5.5 210u 5.5)
Rsupply vdd_source vdd 10
Vddl vddl 0 {vddl}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

.control
tran 0.2u 210u uic
meas tran v155 find v(vref) at=88u
meas tran v18 find v(vref) at=128u
meas tran v33 find v(vref) at=168u
meas tran v55 find v(vref) at=208u
let line_mv = abs(v55 - v18)*1000
let low_mv = abs(v18 - v155)*1000
echo "line_mv = $&line_mv"
echo "low_mv = $&low_mv"
.endc
.end
