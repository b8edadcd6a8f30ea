* the first cut's start-up divider, whose middle gate and bottom body sat on n1
.subckt divider VDD VSS THIRD
XMD1 n2 n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMD2 THIRD n1 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMD3 VSS VSS THIRD n1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCD1 VDD n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends divider

* a gate-only input one level down, reached from its parent by a net that nothing drives
.subckt inverter VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends inverter

.subckt buffer VDD VSS OUT
Xfirst VDD VSS undriven middle inverter
Xsecond VDD VSS middle OUT inverter
Cwire_undriven undriven VSS 2f
.ends buffer
