trim ladder, all 64 codes in two's complement order, 5 to 15 us each
* core and trim wired out by hand, with the release driven from the bench: the reset block only
* gates the code, and its 20 Mohm string on VREF moved no code by more than 0.04 mV at tt
* device bypass saves a tenth of the load time and moved no code by more than 0.01 mV at tt. A time-step
* tolerance of 20 (7 by default) takes a quarter off the time; against steps of 0.05 us at a tenth of the
* tolerance it left every code within 0.04 mV (ss_cold, sample 2)
.options reltol=1e-4 vntol=1e-7 bypass=1 trtol=20
Xcore vdd 0 vref vref vpb ina inb emit reg core
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 {vddl}
Vrelease release 0 pwl(0 0 15u 0 15.02u {vdd})

* one code each from 30 us, counting from word 20h (code -32) up through 3fh, 00h to 1fh (code 31),
* bits through 1 kohm with 20 ns edges, as fast as the loader's. The first code is on the pins from
* the start, so the release itself applies it, the largest step, and it is held 15 us. A code is held
* 5 us, and up to 15 us after a carry that turns three bits or more.
.include benches/trim_codes.inc

.control
save v(vref) v(release) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
* steps of at most 0.5 us, because VREF still rings 4 us after the weight-32 switch turns, and a code
* read between steps of 2.2 us came out 0.7 mV off (ss_cold, sample 10)
tran 1u 411u 0 0.5u uic

* the resistor model can accept a false operating point, tens of volts off, at a large code
* step or during the supply ramp; such a run is repeated once with gear integration and steps of
* at most 0.1 us, and the post fails a second one. At ss_cold, sample 22, gear alone fell into
* the same state at 11 us, on the ramp
meas tran lowest min v(vref) from=15u to=411u
meas tran highest max v(vref) from=15u to=411u
set sweep_runs = 1
if lowest < 0.8 or highest > 1.8
set sweep_runs = 2
option method=gear
reset
tran 1u 411u 0 0.1u uic
end
echo "sweep_runs = $sweep_runs"
wrdata trim_wave.txt v(vref) v(release) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
