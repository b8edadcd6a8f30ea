supply rejection and its path, code 00h
.include cells/nitstay.spice
Xtop vdd 0 vddl vref rstb t0 t1 t2 t3 t4 t5 nitstay
Rload vref 0 1Meg
Cload vref 0 2p
Vdd vdd 0 dc {vdd} ac 1
Vddl vddl 0 {vddl}
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 0 1k

.control
* the operating point comes from a transient, because newton and gmin stepping can settle on a
* false solution of the resistor model. The ac figures follow the transient's step (a 200 ns step moved the
* phase margin by 1.2 degrees), so the step stays at 10 ns. A 15 us transient left the rejection 0.9 dB off
* at ss_cold, so this one runs 30 us.
optran 0 0 0 10n 30u 0
option keepopinfo
ac dec 20 100 10meg
let vref_op = op1.v(vref)
echo "vref_op = $&vref_op"

* rejection and the path from vdd, at four frequencies
* the fold nodes go by their names in the extracted core; the schematic calls them xtop.xcore.xamp.f1 and f2
let rejection_db = -db(v(vref))
let gate_source = v(vdd) - v(xtop.vpb)
foreach frequency 1k 10k 100k 1meg
  meas ac vref_$frequency find vm(vref) at=$frequency
  meas ac vpb_$frequency find vm(xtop.vpb) at=$frequency
  meas ac gate_source_$frequency find vm(gate_source) at=$frequency
  meas ac fold1_$frequency find vm(xtop.xcore.xamp_f1) at=$frequency
  meas ac fold2_$frequency find vm(xtop.xcore.xamp_f2) at=$frequency
end
meas ac rejection_1k find rejection_db at=1k
meas ac rejection_10k find rejection_db at=10k
meas ac rejection_100k find rejection_db at=100k
meas ac psrr_dc_db find rejection_db at=100
wrdata rejection.txt rejection_db

* a rejection is only reported for an operating point that regulates
if vref_op > 1.1 and vref_op < 1.3
echo "psrr_db = $&rejection_100k"
echo "psrr_1k_db = $&rejection_1k"
echo "psrr_10k_db = $&rejection_10k"
end
.endc
.end
