.subckt trim VDD VSS VDDL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INB EMIT SEL2 SEL3 SEL4 SEL5 RELEASE

* each series string of drawn 0.69 by 63.7 um units (201k) is one instance, because every res_xhigh_po
* instance costs time at each step; one instance of the whole area has the body mismatch of its units, and at
* this width a joint's two heads make up for the length it loses
XR0 INB drain0 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1019.2 ; weight 1, sixteen units; one unit everywhere, so the weights hold at every corner
XR1 INB drain1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=509.6 ; weight 2, eight units
XR2 INB drain2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=254.8 ; weight 4, four units

* weight 8: two strings of four
XR3A INB drain3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=254.8
XR3B INB drain3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=254.8

* weight 16: three strings of three
XR4A INB drain4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR4B INB drain4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR4C INB drain4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1

* weight 32, on at code 00h: six strings of three
XR5A INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR5B INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR5C INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR5D INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR5E INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1
XR5F INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1

* resistor dummies, one at each end of the row
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.7
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.7

* switches, source at emit; only a native device conducts with emit near 0.8 v and the gate at 1.55 v
XSW0 drain0 gate0 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6/3 per unit of weight: under 0.3% of the branch at 1.55 v ss cold, l=3 for low leakage at 125 c
XSW1 drain1 gate1 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=12 L=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSW2 drain2 gate2 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=24 L=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSW3 drain3 gate3 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=48 L=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSW4 drain4 gate4 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=96 L=3 ad=27.84 as=27.84 pd=192.6 ps=192.6
XSW5A drain5 gate5 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=96 L=3 ad=27.84 as=27.84 pd=192.6 ps=192.6 ; two halves, the model stops at 100 um
XSW5B drain5 gate5 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=96 L=3 ad=27.84 as=27.84 pd=192.6 ps=192.6

* hold the 00h state from the vdd side until the reset releases, because without vddl
* the shifters would settle by mismatch and open the weight-32 branch
XPH force RELEASE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XNH force RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shifters, vddl to vdd
XPI0 in0_n TRIM0 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small vddl inverter, it only drives one pull-down gate
XNI0 in0_n TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS0 shift0_n TRIM0 enable0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pull-down wins against the pmos at 5.5 v with only 1.62 v of gate drive
XNE0 enable0 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the code passes only once released
XNT0 shift0 in0_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF0 shift0 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; forces trim low while the reset holds
XPS0 shift0_n shift0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak cross-coupled load
XPT0 shift0 shift0_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB0 gate0 shift0_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 30 ns into the largest switch gate at 1.55 v
XNB0 gate0 shift0_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPI1 in1_n TRIM1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1 in1_n TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 shift1_n TRIM1 enable1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE1 enable1 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT1 shift1 in1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF1 shift1 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1 shift1_n shift1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT1 shift1 shift1_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 gate1 shift1_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 gate1 shift1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPI2 in2_n TRIM2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2 in2_n TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 shift2_n TRIM2 enable2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE2 enable2 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 shift2 in2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF2 shift2 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 shift2_n shift2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT2 shift2 shift2_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 gate2 shift2_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2 gate2 shift2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2 SEL2 shift2_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rounding carry for the reset tap
XNL2 SEL2 shift2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XPI3 in3_n TRIM3 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI3 in3_n TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3 shift3_n TRIM3 enable3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE3 enable3 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT3 shift3 in3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF3 shift3 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS3 shift3_n shift3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT3 shift3 shift3_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB3 gate3 shift3_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB3 gate3 shift3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL3 SEL3 shift3_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; upper bits for the reset tap
XNL3 SEL3 shift3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XPI4 in4_n TRIM4 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI4 in4_n TRIM4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS4 shift4_n TRIM4 enable4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE4 enable4 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT4 shift4 in4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF4 shift4 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS4 shift4_n shift4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT4 shift4 shift4_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB4 gate4 shift4_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB4 gate4 shift4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL4 SEL4 shift4_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL4 SEL4 shift4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XPI5 in5_n TRIM5 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI5 in5_n TRIM5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS5 shift5_n TRIM5 enable5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE5 enable5 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT5 shift5 in5_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF5 shift5 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS5 shift5_n shift5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT5 shift5 shift5_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim5 drives the weight-32 switch inverted, so the buffer takes the true side
XPB5 gate5 shift5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB5 gate5 shift5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL5 SEL5 shift5_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL5 SEL5 shift5_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load, dropped when drawn
Cwire_inb INB VSS 10f
Cwire_emit EMIT VSS 10f
Cwire_gate0 gate0 VSS 5f
Cwire_gate1 gate1 VSS 5f
Cwire_gate2 gate2 VSS 5f
Cwire_gate3 gate3 VSS 5f
Cwire_gate4 gate4 VSS 5f
Cwire_gate5 gate5 VSS 5f
Cwire_sel2 SEL2 VSS 5f
Cwire_sel3 SEL3 VSS 5f
Cwire_sel4 SEL4 VSS 5f
Cwire_sel5 SEL5 VSS 5f
.ends trim
