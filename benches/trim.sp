trim ladder, all 64 codes in two's complement order, 5 us each
* core and trim wired out by hand, with the release driven from the bench: the reset block only
* gates the code, and its 20 Mohm string on VREF moved no code by more than 0.04 mV at tt
* device bypass saves a tenth of the load time and moved no code by more than 0.01 mV at tt
.options reltol=1e-4 vntol=1e-7 bypass=1
Xcore vdd 0 vref vref vpb ina inb emit reg core
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 {vddl}
Vrelease release 0 pwl(0 0 15u 0 15.02u {vdd})

* binary count from word 20h (code -32) up through 3fh, 00h to 1fh (code 31), one code each
* 5 us from 30 us on; bits through 1 kohm with 20 ns edges, as fast as the loader's.
* The first code is on the pins from the start, so the release itself applies it, the largest step,
* and it is held 15 us.
Vb0 b0 0 pulse(0 {vddl} 30u 20n 20n 4.98u 10u)
Vb1 b1 0 pulse(0 {vddl} 35u 20n 20n 9.98u 20u)
Vb2 b2 0 pulse(0 {vddl} 45u 20n 20n 19.98u 40u)
Vb3 b3 0 pulse(0 {vddl} 65u 20n 20n 39.98u 80u)
Vb4 b4 0 pulse(0 {vddl} 105u 20n 20n 79.98u 160u)
Vb5 b5 0 pwl(0 {vddl} 185u {vddl} 185.02u 0)
Rt0 b0 t0 1k
Rt1 b1 t1 1k
Rt2 b2 t2 1k
Rt3 b3 t3 1k
Rt4 b4 t4 1k
Rt5 b5 t5 1k

.control
save v(vref) v(release) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
* steps of at most 0.5 us, because VREF still rings 4 us after the weight-32 switch turns, and a code
* read between steps of 2.2 us came out 0.7 mV off (ss_cold, sample 10); the run took no longer
tran 1u 345u 0 0.5u uic

* the resistor model can accept a false operating point, tens of volts off, at a large code
* step or during the supply ramp; such a run is repeated once with gear integration and steps of
* at most 0.1 us, and the post fails a second one. At ss_cold, sample 22, gear alone fell into
* the same state at 11 us, on the ramp
meas tran lowest min v(vref) from=15u to=345u
meas tran highest max v(vref) from=15u to=345u
set sweep_runs = 1
if lowest < 0.8 or highest > 1.8
set sweep_runs = 2
option method=gear
reset
tran 1u 345u 0 0.1u uic
end
echo "sweep_runs = $sweep_runs"
wrdata trim_wave.txt v(vref) v(release) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
