* start-up: vdd/3 divider, degenerated pull-up against a gated mirrored pull-down
.subckt startup VDD VSS VPB FORMED THIRD

* divider, each body on its source so the three drops are equal
XMD1 n2 n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; tens of na at 3.3 v
XMD2 THIRD THIRD n2 n2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMD3 VSS VSS THIRD THIRD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
* capacitors hold the ratio while the diodes carry femtoamps, slow and cold
XCD1 VDD n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD2 n2 THIRD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCD3 THIRD VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pull-up, current about linear in vdd
XRS VDD sp0 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=270 ; 2 mohm, 1.4 ua at 5.5 v ff hot
XMP0 NG THIRD sp0 sp0 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 2vdd/3 of drive

* pull-down, four units of core current, only once the pnp branches conduct
XMPS1 nb0 VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=1 ad=4.35 as=4.35 pd=30.6 ps=30.6 ; unit copy of mpout
XMNS1 nb0 nb0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMN0 NG nb0 sn0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=4 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; beats mp0 by 2.5x at 5.5 v ff hot
XMNEN sn0 FORMED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* bypass: pulls vpb to a native diode above ground
* the bypass current is held to a few microamps, because at 3.3 V, ss cold an unlimited bypass slammed vpb
* down on the compensation capacitor, vref went to vdd, and the loop and the start-up took turns for 40 us
XMN1 nx NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 ; long for low leakage, ff hot
XRBY ny nx VSS sky130_fd_pr__res_xhigh_po w=0.35 l=90 ; 500k, about 20 us to form at 1.55 v ss cold; lower lets vpb lag a 10 us ramp and vref peak higher
XMN2 VPB VPB ny VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 ; native, vpb floor near 0.15 v
.ends startup
