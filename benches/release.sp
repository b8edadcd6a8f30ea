release latch at fine steps, vdd ramped from 0 v in 10 us, then a brown-out and a recovery in 10 us
.include cells/nitstay.spice
.options method=gear reltol=1e-4
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Crstb rstb 0 20f

Vdd vdd_source 0 pwl(0 0 1u 0 11u {vdd} 70u {vdd} 72u 1.5 77u 1.5 87u {vdd} 125u {vdd})
Rsupply vdd_source vdd 10
Vddl vddl 0 pwl(0 0 1u {vddl})

* code 00h through the loader's output resistance
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

* step marks: each corner of these pulses is a breakpoint, which holds the time step under 1 ns
* through a window. The windows are placed by a first run and start parked beyond its end
Vpowerup_marks powerup_marks 0 pulse(0 1 1 1.5n 1.5n 1.5n 6n 417)
Rpowerup_marks powerup_marks 0 1k
Vrecovery_marks recovery_marks 0 pulse(0 1 1 1.5n 1.5n 1.5n 6n 417)
Rrecovery_marks recovery_marks 0 1k

.control
save v(vdd) v(rstb) v(xtop.release)

* first run: where the hold ends, as RELEASE first starts to rise after the ramp and after the dip
tran 0.1u 125u 0 0.2u uic
let release_share = v(xtop.release) / (v(vdd) + 1m)
meas tran powerup_hold when release_share=0.1 rise=1 from=11u
meas tran recovery_hold when release_share=0.1 rise=1 from=77u
let powerup_start = powerup_hold - 1u
let recovery_start = recovery_hold - 1u

* second run: fine steps from 1 us before to 1.5 us after each hold end
alter @vpowerup_marks[pulse] = [ 0 1 $&powerup_start 1.5n 1.5n 1.5n 6n 417 ]
alter @vrecovery_marks[pulse] = [ 0 1 $&recovery_start 1.5n 1.5n 1.5n 6n 417 ]
tran 0.1u 125u 0 0.2u uic
wrdata release_wave.txt v(vdd) v(rstb) v(xtop.release)
.endc
.end
