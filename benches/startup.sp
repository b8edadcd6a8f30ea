start-up from the zero-current state: vpb held at vdd and vref at 0 v, then released
* the zero-current state, released at 20 us
.include benches/zero_state.inc

.control
* steps of at most 0.1 us, because after the core formed a 0.25 us step once jumped to a false solution of
* the resistor model with INB near -400 V (tt, 5.5 V)
tran 0.25u 70u 0 0.1u uic
meas tran vref_final avg v(vref) from=60u to=70u

* a run that does not settle near 1.2 V counts as never formed
let form_us = 1e3
if vref_final > 1.1 and vref_final < 1.3
let error = abs(v(vref) - vref_final)/vref_final
meas tran formed_at when error=0.01 fall=last
let form_us = (formed_at - 20u)*1e6
end
echo "form_us = $&form_us"
.endc
.end
