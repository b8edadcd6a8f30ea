* power-on reset comparator
.subckt por VDD VSS VDDL VREF VPB REG RSTB SEL2 SEL3 SEL4 SEL5 RELEASE

* supply divider, 3.5 Mohm of 1.41 um wide poly for 0.17% tap sigma
* XMHYS shorts XRH while released, which moves the tap from 0.180 to 0.188 of VDD. It follows the release and
* not the comparator, because a cleared code makes VREF dip for about 3 us and the comparator would read high
* again and hold itself there through its own hysteresis
XRH VDD div_top VSS sky130_fd_pr__res_xhigh_po w=1.41 l=101.6 ; 0.24 of the bottom leg, 73 mV hysteresis at 1 mV/us
XRU div_top div_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=1706.4 ; upper leg, three drawn units as one instance
XRF div_3 sense VSS sky130_fd_pr__res_xhigh_po w=1.41 l=132.1 ; sets the rising threshold to 1.68 V
XRB1 sense VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=426.6
XMHYS div_top release_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; under 2.5% of XRH at 1.5 V, ss cold

* reference string, 1610 um of 0.7 um poly (5 Mohm), 240 nA from VREF
* a loaded code c moves VREF by c times 0.19, 0.24 and 0.32 % at -40, 27 and 125 C, because it trims the
* PTAT term. Each tap sits at 0.25 of VREF divided by the geometric middle of the ratio that its group of
* codes gives over -40 to 125 C, so the spread splits evenly between the ends. The end taps are set for
* codes 1fh and 20h alone (+-2.0 and +-2.4 %), and tap_0 keeps 0.25 so that the untrimmed thresholds stay.
* The string is kept low in resistance because the switch gates and the pair couple VDD into the taps,
* which shifts the threshold in proportion to the supply slope
XRRT VREF tap_m4 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=1171.73 ; 0.27222 at tap_m4
XRRM4 tap_m4 tap_m3 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=7.76 ; 0.26740
XRRM3 tap_m3 tap_m2 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=9.23 ; 0.26167
XRRM2 tap_m2 tap_m1 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=8.82 ; 0.25619
XRRM1 tap_m1 tap_0 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=9.97 ; 0.25000, the 00h tap
XRRP0 tap_0 tap_1 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=8.44 ; 0.24476
XRRP1 tap_1 tap_2 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=7.66 ; 0.24000
XRRP2 tap_2 tap_3 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=7.36 ; 0.23543
XRRP3 tap_3 tap_4 VSS sky130_fd_pr__res_xhigh_po w=0.7 l=6.34 ; 0.23149
XRRB tap_4 VSS VSS sky130_fd_pr__res_xhigh_po w=0.7 l=372.70 ; 0.7 um wide for the same area as 0.35 um at four times the resistance

* tap select
* the comparator input is a gate, so the switches carry no dc current and are minimum size
XMSI2P sel2_n SEL2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI2N sel2_n SEL2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSI3P sel3_n SEL3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI3N sel3_n SEL3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSI4P sel4_n SEL4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI4N sel4_n SEL4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSI5P sel5_n SEL5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI5N sel5_n SEL5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SEL2 picks the upper of two neighbouring taps, which adds the rounding carry
XMPm4L pick_m4 sel2_n tap_m4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm4H pick_m4 SEL2 tap_m3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm3L pick_m3 sel2_n tap_m3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm3H pick_m3 SEL2 tap_m2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm2L pick_m2 sel2_n tap_m2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm2H pick_m2 SEL2 tap_m1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm1L pick_m1 sel2_n tap_m1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPm1H pick_m1 SEL2 tap_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0L pick_0 sel2_n tap_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0H pick_0 SEL2 tap_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1L pick_1 sel2_n tap_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1H pick_1 SEL2 tap_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2L pick_2 sel2_n tap_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2H pick_2 SEL2 tap_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3L pick_3 sel2_n tap_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3H pick_3 SEL2 tap_4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMT0 pair_01 sel3_n pick_0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 pair_01 SEL3 pick_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 pair_23 sel3_n pick_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 pair_23 SEL3 pick_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 pair_45 sel3_n pick_m4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 pair_45 SEL3 pick_m3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 pair_67 sel3_n pick_m2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7 pair_67 SEL3 pick_m1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ0 quad_03 sel4_n pair_01 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ1 quad_03 SEL4 pair_23 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2 quad_47 sel4_n pair_45 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3 quad_47 SEL4 pair_67 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH0 reference sel5_n quad_03 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH1 reference SEL5 quad_47 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail bias
XMB1 bias_mid VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; two unit copies in series, half the unit current
XMB2 bias_n VPB bias_mid VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; second unit of the stack
XMND bias_n bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; weak inversion, little headroom taken from the tail
XMTAIL tail bias_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; twice XMND, one unit for speed

* comparator, stage1 is high while VDD is below the threshold
* XRL holds the first stage's gain near 100. At full gain stage1 crosses its linear range slowly on a slow
* ramp and pulls sense through XM1's gate-drain capacitance, a Miller lag of about 1.5 us on the rising trip.
* XRL carries no current at balance, so it adds no offset
XM1 stage1 sense tail VSS sky130_fd_pr__nfet_05v0_nvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 40 um2 for 1.3 mV pair sigma, narrow for little gate-drain charge
XM2 mirror reference tail VSS sky130_fd_pr__nfet_05v0_nvt W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches XM1
XMP1 mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 160 um2, its offset is the comparator's largest term
XMP2 stage1 mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches XMP1
XRL stage1 mirror VSS sky130_fd_pr__res_xhigh_po w=0.35 l=950 ; 7 Mohm, gain about 100

* second stage
* the pull-down is a half unit from an unstacked copy of MPOUT, so that below about 1.3 V, where the first
* stage cannot hold stage1 low, decide reads low and RSTB stays low
XMP5 decide stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; balances XMN3 near the mirror voltage, small for a light stage1
XMBD decide_bias VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=15 L=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; one unit copy, unstacked so it still flows at 1.2 V
XMNDD decide_bias decide_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN3 decide decide_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; half unit, decide still slews in 50 ns
* without core current decide has no pull-down but the native leaker
XMWEAK decide VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tens of pA cold, 0.1 uA at 5.5 V hot
XMI1P below decide VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMI1N below decide VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply slew detector
* the capacitor current, doubled, is compared with a copy of the core current, so quiet falls while VDD
* rises faster than about 30 mV/us. The 300 us ramp to 5.5 V (18 mV/us) must stay below the 3-sigma
* low end at every corner, or its release would wait for the end of the ramp
XCS slew VDD sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 1.9 pF
XMSD slew slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode, 32 um2 for 4% copy sigma
XMSM quiet slew VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice XMSD
XMSP quiet VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sets the threshold, 28 to 37 mV/us over the corners
* XMSC supplies the capacitor current while VDD falls and holds slew at the diode's knee with about
* 10 nA standing, so that a fast rise right after a dip is seen within 0.2 V instead of 1 V
XMSC VDD clamp_gate slew VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XMSB1
XMSB1 clamp_gate clamp_gate clamp_mid VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native, so the stack fits under 1.45 V at ss cold
XMSB2 clamp_mid clamp_mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XMSD, slew rests at clamp_mid
XMSR clamp_gate VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 10 nA

* logic supply detector
* a tap of VDDL is compared with half of VREF, so vddl_low is high while VDDL is under about 1.29 V
* falling or 1.34 V rising. It reads VDDL only while VREF is valid, and the release has other guards until then
XRVT VDDL vddl_tap VSS sky130_fd_pr__res_xhigh_po w=0.35 l=869.8 ; 6.4 Mohm, 0.15 uA from VDDL with the legs below
XRVB vddl_tap vddl_hyst VSS sky130_fd_pr__res_xhigh_po w=0.35 l=706.2 ; tap at 0.448 of VDDL while vddl_low shorts XRVH
XRVH vddl_hyst VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=51.1 ; tap at 0.465 of VDDL once present, 50 mV hysteresis
XMVH vddl_hyst vddl_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 5% of XRVH at 1.8 V, ss cold
XRVR1 VREF vddl_ref VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356 ; 10 Mohm, 60 nA, which every VPB copy repeats, about 150 nA in all
XRVR2 vddl_ref VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356 ; matches XRVR1

XMVB vddl_bias VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 60 nA at tt. A small gate, because gate area on VPB costs supply rejection
XMVD vddl_bias vddl_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode for the tail and XMVN
XMVT vddl_tail vddl_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice XMVD, 130 nA tail at tt
XMV1 vddl_stage1 vddl_tap vddl_tail VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; native, so the tail keeps headroom with its gates at 0.6 V
XMV2 vddl_mirror vddl_ref vddl_tail VSS sky130_fd_pr__nfet_05v0_nvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XMV1
XMVM1 vddl_mirror vddl_mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for a small mirror offset
XMVM2 vddl_stage1 vddl_mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMVM1
XMVP vddl_decide vddl_stage1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate, so that stage1 swings fast on a slow ramp
XMVN vddl_decide vddl_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of XMVD, a fraction of XMVP when stage1 is low
* without core current only the native leaker pulls vddl_decide, so the logic supply reads absent
XMVW vddl_decide VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, a small fraction of XMVP's pull-up
XMVLP vddl_low vddl_decide VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMVLN vddl_low vddl_decide VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMVIP present vddl_low VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMVIN present vddl_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, dropped when drawn
Cwire_vddl_tap vddl_tap VSS 2f
Cwire_vddl_ref vddl_ref VSS 2f
Cwire_vddl_stage1 vddl_stage1 VSS 2f
Cwire_vddl_decide vddl_decide VSS 2f

* vref collapse test, vref_low is high while VREF is under about 0.8 to 1.0 V
* two pnp branches fed from VREF balance where VREF = veb + (ra / rb) vt ln 8, a level that does not fall
* with VREF; the comparator has its own bias from VDD, so the test holds while the core current is lost
XRCA VREF collapse_a VSS sky130_fd_pr__res_xhigh_po w=0.35 l=440 ; 3.3 mohm, with xrcp sets the level, 0.91 V at tt
XRCB VREF collapse_b VSS sky130_fd_pr__res_xhigh_po w=0.35 l=440 ; matches xrca
XRCP collapse_b collapse_e VSS sky130_fd_pr__res_xhigh_po w=0.35 l=146 ; 1.1 mohm, 50 na a branch at the level
XQCA VSS VSS collapse_a sky130_fd_pr__pnp_05v5_W0p68L0p68 ; small units, the branches carry under 0.2 ua
XQCB1 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68 ; eight separate units
XQCB2 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQCB3 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQCB4 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQCB5 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQCB6 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQCB7 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQCB8 VSS VSS collapse_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XRCS VDD collapse_bias VSS sky130_fd_pr__res_xhigh_po w=0.35 l=2700 ; 20 mohm, 0.13 ua at 3.3 V
XMCD collapse_bias collapse_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for copy accuracy
XMCT collapse_tail collapse_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCM collapse_pgate collapse_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCPD collapse_pgate collapse_pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the load sources 0.55 of the tail, so equal inputs read as a low VREF, and a current source
* rather than a mirror diode keeps the pair working from 1.45 V at ss cold
XMCPS vref_low collapse_pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5.5 L=4 ad=1.6 as=1.6 pd=11.08 ps=11.08
XMCA VDD collapse_a collapse_tail VSS sky130_fd_pr__nfet_05v0_nvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 32 um2, each mv of offset moves the level by about 7 mv
XMCB vref_low collapse_b collapse_tail VSS sky130_fd_pr__nfet_05v0_nvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xmca
XMCIP vref_ok vref_low VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMCIN vref_ok vref_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restart kick: while VREF is collapsed, pull VPB down as the start-up bypass does, because a core held
* at zero current with VDD up keeps formed high and its start-up off (vref 0.18 V, ss cold).
* The kick's gate takes a full-swing level, because vref_low rests near 0.5 V while VREF is good,
* which a 5 V nmos conducts at 125 C
XMKIP kick_on vref_ok VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMKIN kick_on vref_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKICK kick kick_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for low leakage once off
XRKICK VPB kick VSS sky130_fd_pr__res_xhigh_po w=0.35 l=540 ; 4 mohm, about 0.25 ua from vpb at 1.8 V

* delayed release
* the timer is emptied only after the latch holds by itself. A restart that acts while release_n is
* still falling, as one pmos threshold below VDD would, empties the timer under the latch and
* withdraws the set
XRRD RELEASE release_slow VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271 ; 2 Mohm
XCRD release_slow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, about 0.3 us with XRRD, ten times the slowest set
XMI7P release_late_n release_slow VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, full swing
XMI7N release_late_n release_slow VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold restart, restart = not (reg and present and quiet and release_late_n and vref_ok)
* the timer is also held empty while released, so that every clearing of the latch starts a full hold.
* A release cleared by the comparator would otherwise come back at once, before the 00h reference settles
XMRP1 restart REG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP2 restart present VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP3 restart quiet VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP4 restart release_late_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP5 restart vref_ok VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 restart REG restart_1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; five in series, about four times the inverter width
XMRN2 restart_1 present restart_2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN3 restart_2 quiet restart_3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN4 restart_3 release_late_n restart_4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN5 restart_4 vref_ok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold timer
* hold_cap charges until it reaches hold_ref less one native vgs. The hold then follows r times c,
* and the larger vgs at ss cold offsets the high r and c of that corner
XMRI hold_ref VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; about 75 nA, small gate load on VPB
XRT1 hold_ref VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1017 ; 7.5 Mohm, hold_ref near 0.58 V at tt
XMCH hold_drive VPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.5 L=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; matches XMRI, the copy current cancels to first order
XMS hold_drive hold_ref hold_cap VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts off with hold_cap near 0.4 V and hold_drive rises
XCH hold_cap VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF, 15 us at tt
XMCLR hold_cap restart VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties hold_cap well within a 1 us reg drop
* hold_drive is cleared directly as well because hold_ref lags the core current at power-up
XMCLD hold_drive restart VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only has to beat XMCH
* hold_drive rests near 0.4 V until the timer ends, and this inverter is skewed to read that as low
XMI4P waiting hold_drive VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4N waiting hold_drive VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release latch, release = not (below or vddl_low or vref_low or (waiting and release_n)), minimum devices
* the hold gates only the rise; once released, the comparator, a lost logic supply or a collapsed VREF clears the latch
XMAPA aoi_top below VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPD aoi_vref vddl_low aoi_top VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPE aoi_mid vref_low aoi_vref VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPB RELEASE waiting aoi_mid VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAPC RELEASE release_n aoi_mid VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMANA RELEASE below VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAND RELEASE vddl_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMANE RELEASE vref_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMANB RELEASE waiting aoi_low VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMANC aoi_low release_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI6P release_n RELEASE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI6N release_n RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vddl output
* reset_low is pulled to VDDL whenever the release is missing, including VDD at 0 V
XMLP1 reset_low RELEASE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, only subthreshold with VDD 0.4 V under VDDL
XMLN1 reset_low RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wins over XMLP1 once the release passes 0.8 V
* below about 1 V of VDDL no pmos conducts, so XCL carries reset_low up with VDDL and XMLN2 holds RSTB low
XCL reset_low VDDL sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 60 fF, six times the load of reset_low

* reset_vdd swings the full VDD, so it takes RSTB low at once even where VDDL is too low for
* reset_low to turn a pmos on. It has its own inverter to keep load off the latch's release_n
XMLIP reset_vdd RELEASE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMLIN reset_vdd RELEASE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire_reset_vdd reset_vdd VSS 2f

* RSTB = not (reset_low or reset_vdd)
XMLP2 rstb_pull reset_low VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the loader reset and its wire
XMLP3 RSTB reset_vdd rstb_pull VDDL sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMLP2, off with its gate at VDD above VDDL
XMLN2 RSTB reset_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN3 RSTB reset_vdd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; full VDD on its gate, strong at 0.9 V of VDDL
XRPD RSTB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1356 ; weak pull-down, 10 Mohm, 0.18 uA at 1.8 V

* wire loads, dropped when drawn
Cwire_vpb VPB VSS 5f
Cwire_reg REG VSS 5f
Cwire_sense sense VSS 5f
Cwire_reference reference VSS 5f
Cwire_stage1 stage1 VSS 2f
Cwire_decide decide VSS 2f
Cwire_quiet quiet VSS 2f
Cwire_vddl_low vddl_low VSS 2f
Cwire_vref_low vref_low VSS 2f
Cwire_kick_on kick_on VSS 2f
Cwire_restart restart VSS 2f
Cwire_hold_drive hold_drive VSS 2f
Cwire_release RELEASE VSS 3f
Cwire_release_n release_n VSS 2f
Cwire_release_late_n release_late_n VSS 2f
Cwire_reset_low reset_low VSS 3f
Cwire_rstb RSTB VSS 10f
.ends
