output noise at vref, code 00h, 10 hz to 100 khz
* the top level wired out by hand so that the twins below can reach ina, inb and emit
.include cells/por.spice
.include cells/trim.spice
Xcore vdd 0 vref vref vpb ina inb emit reg core
Xpor vdd 0 vddl vref vpb reg rstb sel2 sel3 sel4 sel5 release por
Xtrim vdd 0 vddl t0 t1 t2 t3 t4 t5 inb emit sel2 sel3 sel4 sel5 release trim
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

* noisy twins
* the kit's res_xhigh_po body makes almost no thermal noise in .noise, so each body on vref's path gets an
* ordinary resistor of its value alongside, with its conductance cancelled by a noiseless vccs. The amplifier's
* degeneration and zero resistors, the start-up's and the reset's resistors are inside their cells and keep
* the kit's near-silent model.
RnA vref ina 1G
GnA vref ina vref ina -1n
RnB vref inb 1G
GnB vref inb vref inb -1n
Rn1 inb emit 1G
Gn1 inb emit inb emit -1n
RnLadder inb emit 1G
GnLadder inb emit inb emit -1n

* resistor copies
* each twin takes its value from a kit resistor of the same geometry fed with 1 ua, so that it follows the
* corner and the temperature as the kit's model does. Branch currents in the operating point are no
* measure of the core's resistors, because optran leaves capacitor currents of its last step in them.
Icopy_a 0 copy_a 1u
XCopyA copy_a 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=225.92
Icopy_1 0 copy_1 1u
XCopy1 copy_1 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=30.07
Icopy_ladder 0 copy_ladder 1u
XCopyLadder copy_ladder 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=191.1 mult=6 m=6

.control
* klu breaks .noise
option sparse

* the operating point comes from a transient, because newton and gmin stepping can settle on a
* false solution of the resistor model
optran 0 0 0 10n 30u 0
op
let vref_op = v(vref)
echo "vref_op = $&vref_op"

* twin values
let r_pair = v(copy_a)/1u
let r_1 = v(copy_1)/1u
let r_ladder = v(copy_ladder)/1u
echo "twins in ohm: ra and rb $&r_pair, r1 $&r_1, ladder $&r_ladder"
alter RnA = r_pair
alter GnA gain = -1/r_pair
alter RnB = r_pair
alter GnB gain = -1/r_pair
alter Rn1 = r_1
alter Gn1 gain = -1/r_1
alter RnLadder = r_ladder
alter GnLadder gain = -1/r_ladder

noise v(vref) Vdd dec 20 10 100k

* figures
* meas does not read noise plots, so the densities are taken by index on the 20-a-decade grid
let total_uv = 1e6*noise2.onoise_total
let density_10hz_uv = 1e6*noise1.onoise_spectrum[0]
let density_1khz_uv = 1e6*noise1.onoise_spectrum[40]
let density_100khz_uv = 1e6*noise1.onoise_spectrum[80]

* only a positive, finite integral from a regulating operating point is printed, because a fully-on
* nfet_g5v0d10v5 in the path makes the kit's thermal noise negative and the result low or nan
if op1.vref_op > 1.1 and op1.vref_op < 1.3 and total_uv > 0 and total_uv < 1e6
echo "density_10hz_uv = $&density_10hz_uv"
echo "density_1khz_uv = $&density_1khz_uv"
echo "density_100khz_uv = $&density_100khz_uv"
echo "total_uv = $&total_uv"
end
.endc
.end
