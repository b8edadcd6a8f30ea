* drawn core: amplifier, start-up, kuijk core and regulation detector
.include bgr_core.spice
.include bgr_amp.spice
.include startup.spice

.subckt core VDD VSS VREF VCORE VPB INA INB EMIT REG

* blocks
XAMP VDD VSS INB INA VPB VREF third floor bgr_amp
* vcore is joined to vref at the top level, so a testbench can break the loop there
XBGR VCORE VSS INA INB EMIT bgr_core
XSTART VDD VSS VPB FORMED third startup

* detector bias; loads and tails use one geometry each, since narrow and short devices miscopy by 30% in weak inversion
XMPR1 nbr VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=8 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; about a fifth of the unit copy
XMNR1 nbr nbr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNT1 t1 nbr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; tail twice the load
XMNT2 t2 nbr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* formed: inb - emit above n vt ln 2, a third of the ptat drop of r1
* at ln 3 the margin was 13 mv cold, and a 3-sigma pair let formed flicker, which fired the start-up again
XMF1 VDD INB t1 VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMF2 fb EMIT t1 VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=4 m=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; twice mf1 sets the threshold
XMF3 fb VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=8 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; half the tail; a current load keeps the pair out of triode at 1.55 v
* holds fb low at power-up, before any current flows
XCF fb VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* alive: without core current the detectors hold their last state, so a core that collapses in a
* supply dip would keep reg high; a copy of the core current into 30 mohm is a fourth input of reg
XMDA alive VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 ; 0.3 to 1 ua, alive at vdd at every corner
XRDA alive VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4068 ; 30 mohm, so that alive stays within a pmos threshold of vdd at 5.5 v, ff hot

* regulating: inb - ina above -n vt ln 2, about -23 mv
XMR1 VDD INB t2 VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=4 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; twice mr2
XMR2 rb INA t2 VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMR3 rb VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=8 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; half the tail, above mr2's third at balance
XCR rb VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* swing: vpb above the replica floor by n vt ln 2 in weak inversion, more where the pair is not, so that reg drops
* while the first stage is saturated; ln 8 held reg low to 1.72 v at sf, -40 c, where vref is right from 1.68 v
XMNT3 t3 nbr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 m=2 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; tail twice the load
XMW1 VDD VPB t3 VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMW2 wb floor t3 VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=4 m=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; twice mw1
* the load is mirrored from nbr, not copied from vpb, so that it cannot outrun the tail while
* the start-up pulls vpb down and nbr is still charging
XMW4 wp nbr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMW5 wp wp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMW3 wb wp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
XCW wb VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* formed buffer
XMI1N fbn fb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI1P fbn fb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; weak, input moves slowly
XMI2N FORMED fbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI2P FORMED fbn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* reg = formed and regulating and swing and alive
XMA1N regn fb na VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA2N na rb nw VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA4N nw wb nd VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA5N nd alive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA1P regn fb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA2P regn rb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA4P regn wb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA5P regn alive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA3N REG regn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMA3P REG regn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends core
