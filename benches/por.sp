power-on reset thresholds, vdd triangle from 0 v, slow through the thresholds, code 00h
.include cells/nitstay.spice
* gear and a tight tolerance, because the release latch can flip on a large trapezoidal step;
* device bypass saves a fifth of the load time and moves the thresholds by under 0.01 mV. A time-step
* tolerance of 20 (7 by default) let the latch release at 1.50 V with no hysteresis (ff_hot, sample 9)
.options method=gear reltol=1e-4 bypass=1
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Crstb rstb 0 20f

* supply, 1 mV/us from 1.5 to 1.77 V and from 1.66 to 1.48 V, fast elsewhere; the fast rise ends
* more than one hold time below 1.55 V, so an early release still shows
Vdd vdd_source 0 pwl(0 0 3u 0 13u 1.5 283u 1.77 294u 1.66 474u 1.48)
Rsupply vdd_source vdd 10

* the logic supply comes up first
Vddl vddl 0 pwl(0 0 2u {vddl})
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

* steps of 1 us or less through the thresholds, because with 5 us steps the latch flips
* about 4 mV early on the falling ramp
.control
tran 1u 474u uic

* a run whose release never comes, or never ends, is repeated once with a 0.2 us step and no device
* bypass, because a large step at the comparator's trip can land on a false solution of the resistor model
meas tran rstb_peak max v(rstb)
meas tran rstb_end find v(rstb) at=474u
set reset_runs = 1
if rstb_peak < 0.5 or rstb_end > 0.5
set reset_runs = 2
option bypass=0
reset
tran 1u 474u 0 0.2u uic
end
echo "reset_runs = $reset_runs"
wrdata por_wave.txt v(vdd) v(rstb)
.endc
.end
