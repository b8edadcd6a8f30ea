trim ladder, all 64 codes in two's complement order, 5 us each
.include cells/nitstay.spice
.options reltol=1e-4 vntol=1e-7
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddl vddl 0 {vddl}

* binary count from word 20h (code -32) up through 3fh, 00h to 1fh (code 31),
* one code each 5 us from 60 us on; bits through 1 kohm with 20 ns edges.
* The first code arrives at 58 us, after the latest release, as the loader's does.
Vb0 b0 0 pulse(0 {vddl} 65u 20n 20n 4.98u 10u)
Vb1 b1 0 pulse(0 {vddl} 70u 20n 20n 9.98u 20u)
Vb2 b2 0 pulse(0 {vddl} 80u 20n 20n 19.98u 40u)
Vb3 b3 0 pulse(0 {vddl} 100u 20n 20n 39.98u 80u)
Vb4 b4 0 pulse(0 {vddl} 140u 20n 20n 79.98u 160u)
Vb5 b5 0 pwl(0 0 58u 0 58.02u {vddl} 220u {vddl} 220.02u 0)
Rt0 b0 t0 1k
Rt1 b1 t1 1k
Rt2 b2 t2 1k
Rt3 b3 t3 1k
Rt4 b4 t4 1k
Rt5 b5 t5 1k

.control
save v(vref) v(rstb) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
tran 1u 380u uic

* the resistor model can accept a false operating point, tens of volts off, at a large code
* step; such a run is repeated once with gear integration, and the post fails a second one
meas tran lowest min v(vref) from=60u to=380u
meas tran highest max v(vref) from=60u to=380u
set sweep_runs = 1
if lowest < 0.8 or highest > 1.8
set sweep_runs = 2
option method=gear
reset
tran 1u 380u uic
end
echo "sweep_runs = $sweep_runs"
wrdata trim_wave.txt v(vref) v(rstb) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
