.subckt trim VDD VSS VDDL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 INB EMIT SEL2 SEL3 SEL4 SEL5 RELEASE

* each series string of drawn 0.69 by 63.7 um units (201k) is one instance, because every res_xhigh_po
* instance costs time at each step; one instance of the whole area has the body mismatch of its units, and at
* this width a joint's two heads make up for the length it loses
XR0 INB drain0 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1019.2 ; weight 1, sixteen units; one unit everywhere, so the weights hold at every corner
XR1 INB drain1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=509.6 ; weight 2, eight units
XR2 INB drain2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=254.8 ; weight 4, four units

* parallel strings as one instance each: m sets their number and mult spreads the kit's mismatch
* over them, which is the spread of their parallel sum
XR3 INB drain3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=254.8 mult=2 m=2 ; weight 8, two strings of four

XR4 INB drain4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1 mult=3 m=3 ; weight 16, three strings of three

XR5 INB drain5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=191.1 mult=6 m=6 ; weight 32, on at code 00h, six strings of three

* resistor dummies, one at each end of the row
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.7
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=63.7

* switches, source at emit; only a native device conducts with emit near 0.8 v and the gate at 1.55 v
XSW0 drain0 gate0 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1 per unit of weight: under 0.3% of the branch at 1.55 v ss cold; minimum length for the least channel charge
XSW1 drain1 gate1 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSW2 drain2 gate2 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSW3 drain3 gate3 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSW4 drain4 gate4 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSW5 drain5 gate5 EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6

* dummies on emit, driven in antiphase: a switch that turns off pushes its channel charge into emit,
* which only the pnp array holds; undummied, the weight-32 switch kicked emit 1.2 v below ground and vref to 2.7 v
XSD0 EMIT gate0_n EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; each the size of its switch
XSD1 EMIT gate1_n EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD2 EMIT gate2_n EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSD3 EMIT gate3_n EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSD4 EMIT gate4_n EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSD5 EMIT gate5_n EMIT VSS sky130_fd_pr__nfet_05v0_nvt W=64 L=1 ad=18.56 as=18.56 pd=128.6 ps=128.6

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
XPB0 gate0 shift0_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow and matched to its antiphase twin, so that the dummy cancels the switch charge through the whole edge
XNB0 gate0 shift0_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC0 gate0_n shift0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; antiphase copy for the dummy
XNC0 gate0_n shift0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XPI1 in1_n TRIM1 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1 in1_n TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 shift1_n TRIM1 enable1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE1 enable1 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT1 shift1 in1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF1 shift1 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1 shift1_n shift1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT1 shift1 shift1_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1 gate1 shift1_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB1 gate1 shift1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC1 gate1_n shift1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC1 gate1_n shift1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XPI2 in2_n TRIM2 VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2 in2_n TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 shift2_n TRIM2 enable2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNE2 enable2 RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 shift2 in2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF2 shift2 force VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 shift2_n shift2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT2 shift2 shift2_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 gate2 shift2_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 gate2 shift2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2 gate2_n shift2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC2 gate2_n shift2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XPB3 gate3 shift3_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB3 gate3 shift3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3 gate3_n shift3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC3 gate3_n shift3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XPB4 gate4 shift4_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB4 gate4 shift4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC4 gate4_n shift4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC4 gate4_n shift4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
XPB5 gate5 shift5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB5 gate5 shift5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC5 gate5_n shift5_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC5 gate5_n shift5_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
Cwire_gate0_n gate0_n VSS 5f
Cwire_gate1_n gate1_n VSS 5f
Cwire_gate2_n gate2_n VSS 5f
Cwire_gate3_n gate3_n VSS 5f
Cwire_gate4_n gate4_n VSS 5f
Cwire_gate5_n gate5_n VSS 5f
Cwire_sel2 SEL2 VSS 5f
Cwire_sel3 SEL3 VSS 5f
Cwire_sel4 SEL4 VSS 5f
Cwire_sel5 SEL5 VSS 5f
.ends trim
