start-up from the zero-current state with 3-sigma amplifier offset of both signs
* the zero-current state, released at 20 us
.include benches/zero_state.inc

.control
* 2.3 mV is 3 sigma of the input offset, added to the corner's own threshold of one pair half
let base = @m.xcore.xamp.xm1.msky130_fd_pr__nfet_05v0_nvt[delvto]
let worst = 0
foreach sign 1 -1
reset
let shifted = base + $sign*0.0023
alter @m.xcore.xamp.xm1.msky130_fd_pr__nfet_05v0_nvt[delvto] = $&shifted
* steps of at most 0.1 us, because after the core formed a 0.25 us step once jumped to a false solution of
* the resistor model with INB near -400 V (tt, 5.5 V)
tran 0.25u 70u 0 0.1u uic
meas tran vref_final avg v(vref) from=60u to=70u
let error = abs(v(vref) - vref_final)/vref_final
meas tran formed_at when error=0.01 fall=last
let form = (formed_at - 20u)*1e6
* a run that does not settle near 1.2 V counts as never formed
if vref_final < 1.1 or vref_final > 1.3
let form = 1e3
end
if form > worst
let worst = form
end
end
echo "form_us = $&worst"
.endc
.end
