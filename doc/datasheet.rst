nitstay
=======

*1.21 V bandgap reference with power-on reset and 6-bit trim, SKY130*

nitstay is a bandgap reference IP for microcontrollers that run directly
from a 1.8 to 5.5 V supply over -40 to 125 C. A Kuijk core of substrate
PNPs at 1:8 is regulated by a two-stage amplifier whose PMOS output drives
VREF and whose dominant capacitor is referenced to VDD, so that VREF holds
still while the supply moves. A wide-range start-up forms the core from 1.55 V. A
power-on-reset comparator holds RSTB low until the supply is above its
threshold and the core has formed, whatever the order of VDD and the logic
supply VDDL. A 6-bit ladder across the core's PTAT resistor trims VREF, and
a small SystemVerilog loader copies the stored code from the non-volatile
memory once RSTB has risen. After one trim at 27 C and 3.3 V, VREF stays
within 2 % of 1.21 V over the supply and temperature range.

The core cell (amplifier, start-up, bandgap core and regulation detector) is
drawn, and every figure of the whole circuit below is simulated with its
extracted netlist. The reset and trim blocks are simulated as schematics
with estimated wire loads.

Block diagram
-------------

::

     VDD 1.8 to 5.5 V                                                         VDDL 1.8 V
       |                                                                          |
       +--> startup --(VPB, FORMED, THIRD)--+                                     |
       |                                    v                                     |
       +--> bgr_amp --(VPB)--> detector --REG--> por --RSTB---------------------->+--> trim_loader --> TRIM[5:0]
       |     ^  ^   \                        ^    ^ SEL2..5 (VDD domain)  ^           ^               |
       |   INA INB   VREF -------------------+----|-----------> VREF (2 pF, 1 Mohm)   memory read port |
       |     |  |     | (VCORE joined at top)     | RELEASE                                            |
       |    bgr_core (Kuijk, PNP 1:8) <-- R1 || trim ladder <-- level shifters VDDL to VDD <-----------+
      VSS

.. list-table::
   :header-rows: 1

   * - Cell
     - File
     - Ports
   * - bgr_core
     - cells/bgr_core.spice
     - VREF VSS INA INB EMIT
   * - bgr_amp
     - cells/bgr_amp.spice
     - VDD VSS INP INN VPB VREF THIRD FLOOR
   * - startup
     - cells/startup.spice
     - VDD VSS VPB FORMED THIRD
   * - core
     - cells/core.spice
     - VDD VSS VREF VCORE VPB INA INB EMIT REG
   * - por
     - cells/por.spice
     - VDD VSS VDDL VREF VPB REG RSTB SEL2 SEL3 SEL4 SEL5 RELEASE
   * - trim
     - cells/trim.spice
     - VDD VSS VDDL TRIM0 to TRIM5 INB EMIT SEL2 SEL3 SEL4 SEL5 RELEASE
   * - nitstay
     - cells/nitstay.spice
     - VDD VSS VDDL VREF RSTB TRIM0 to TRIM5
   * - trim_loader
     - rtl/trim_loader.sv
     - clk rst_n nvm_data[5:0] nvm_read trim[5:0]

The core cell brings the amplifier output (VREF) and the top of its resistors (VCORE) out separately; the top level joins them, and the loop testbench breaks the loop there. THIRD is the start-up divider's VDD/3 node, which also biases the amplifier's second NMOS cascode, and FLOOR is the top of a replica of the amplifier's output stack. RELEASE is the reset's release in the VDD domain, and SEL2 to SEL5 are the level-shifted upper trim bits.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - VDD
     - supply
     - 1.8 to 5.5 V
     - main supply, ramped from 0 V in 10 to 300 us
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VDDL
     - supply
     - 1.8 V
     - logic supply of the loader, the level shifters' inputs and RSTB; may come up before, with or after VDD
   * - VREF
     - output
     - VDD
     - 1.21 V reference, for a load of up to 2 pF in parallel with 1 Mohm
   * - RSTB
     - output
     - VDDL
     - active-low reset, with a weak pull-down; high once VDD and the core are up and the hold has run out
   * - TRIM0 to TRIM5
     - input
     - VDDL
     - trim code from the loader, two's complement with TRIM5 as the sign; taken by the ladder only while the reset is released

The loader (``rtl/trim_loader.sv``) sits in the logic domain between the
memory's read port and the TRIM pins:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - RSTB, asynchronous, synchronised inside
   * - nvm_data[5:0]
     - input
     - stored code, valid 500 ns after nvm_read rises
   * - nvm_read
     - output
     - read strobe, one clock long, 16 clocks after the synchroniser releases
   * - trim[5:0]
     - output
     - 00H during reset and until the code is latched one clock after the strobe

Electrical characteristics
--------------------------

Figures come from one run of ``.ci/run`` on a clean clone of revision
30389a3, with the drawn core's extracted netlist and the reset and trim blocks
as schematics (signoff's own table calls these rows "on the schematic",
because not every block is drawn), and the noise figures from ``make noise``
in the same run. Minimum and maximum are over the corners tt, ss_cold and
ff_hot, and over 30 fixed-seed mismatch samples (3 sigma about the mean)
where the row is marked so; typical is tt.

.. list-table::
   :header-rows: 1
   :widths: 30 26 9 9 9 7

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
   * - VREF error after trim, from 1.21 V
     - trimmed at 27 C, 3.3 V; 1.8 to 5.5 V, -40 to 125 C
     -
     - 0.859
     - 0.904
     - %
   * - VREF error after power-up with the stored code
     - ramps of 10 and 300 us to 1.8 and 5.5 V, loader in the loop
     -
     - 0.86
     - 0.86
     - %
   * - VREF drift after trim (stretch)
     - 3.3 V, box method, tt
     -
     - 27.6
     -
     - ppm/C
   * - VREF at code 00H
     - 27 C, 3.3 V, 3 sigma
     - 1.171
     - 1.205
     - 1.239
     - V
   * - Line regulation
     - 1.8 to 5.5 V, DC
     -
     - 0.76
     - 1.44
     - mV
   * - Regulation at low supply
     - 1.8 down to 1.55 V, DC
     -
     - 0.35
     - 0.54
     - mV
   * - Supply rejection
     - 100 kHz, code 00H, 1.8, 3.3 and 5.5 V
     - 26.9
     - 34.5
     -
     - dB
   * - Supply rejection (stretch, unmet)
     - 100 kHz, code 00H, each corner's own supply
     - 30.2
     - 34.5
     -
     - dB
   * - VREF noise density
     - 10 Hz / 1 kHz / 100 kHz, code 00H
     -
     - 20.9 / 2.19 / 0.67
     - 20.9 / 2.19 / 0.69
     - uV/rtHz
   * - VREF noise
     - 10 Hz to 100 kHz, code 00H
     -
     - 283
     - 283
     - uV rms
   * - Supply current
     - 3.3 V, 27 C
     -
     - 23.0
     -
     - uA
   * - Loop phase margin
     - 1.8, 3.3 and 5.5 V, VREF with 2 pF and 1 Mohm
     - 60.7
     - 63.4
     -
     - deg
   * - Trim step
     - 27 C, 3.3 V, 3 sigma
     - 0.211
     - 0.24
     - 0.290
     - %
   * - Trim range from code 00H
     - up to 1FH / down to 20H, 3 sigma
     - 7.23 / 7.55
     -
     -
     - %
   * - Rising reset threshold
     - VDD at 1 mV/us, 3 sigma
     - 1.607
     -
     - 1.731
     - V
   * - Reset hysteresis
     - VDD at 1 mV/us, 3 sigma
     - 61.1
     -
     - 76.9
     - mV
   * - Reset hysteresis with a code loaded
     - 1FH / 20H, VDD at 4 mV/us
     - 43.0 / 43.5
     -
     - 113.0 / 114.4
     - mV
   * - Start-up from the zero-current state
     - 1.55, 2.5, 3.3 and 5.5 V
     -
     - 10.7
     - 18.8
     - us
   * - Start-up with 3-sigma amplifier offset
     - 1.8 V, either sign
     -
     -
     - 14.8
     - us
   * - VREF settling
     - 100 us after VDD crosses 1.8 V, against the final trimmed value
     -
     -
     - 0.106
     - %
   * - VREF settling with code 1FH or 20H stored
     - 300 us ramp to 5.5 V, as above
     -
     -
     - 0.197
     - %
   * - VREF error when RSTB rises
     - against VREF settled at code 00H
     -
     -
     - 0.084
     - %
   * - VREF peak before RSTB first rises
     - 10 us ramp to 5.5 V / 300 us ramps
     -
     - 2.58 / 1.27
     - 2.61 / 1.34
     - V
   * - Start-up path current in steady state
     - 1.8 and 5.5 V
     -
     -
     - 0.036
     - nA
   * - Restart kick current in steady state
     - 1.8 and 5.5 V
     -
     -
     - 0.020
     - nA
   * - RSTB before its first rise
     - VDDL before, with and after VDD
     -
     -
     - 0.011
     - V
   * - Model against transistors, VREF
     - 24 points of supply, temperature and code per corner (model)
     -
     -
     - 1.58
     - mV

Supply rejection and noise
--------------------------

The amplifier's dominant capacitor, XCVP (7.2 pF), sits between VPB and VDD
through XRZ (35 kohm), and no capacitor joins VPB to VREF. Above the loop's
dominant pole VPB therefore follows VDD, and MPOUT's gate-source voltage holds
its value while the supply moves. What is left is set by VPB's own
capacitance to ground, its devices' and some 80 fF of wiring, which draws a current as
VPB follows VDD. XCFOLD (200 fF) from the fold node f1 to ground draws a like
current from the load mirror's input, and the mirror returns it to VPB. XRZ
places a zero near 0.6 MHz that returns the phase the output pole takes.

VREF/VDD at code 00H, from the psrr testbench in the run named above
(extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD
     - 1 kHz
     - 10 kHz
     - 100 kHz
   * - tt
     - 1.8 / 3.3 / 5.5 V
     - 62.7 / 79.0 / 59.1 dB
     - 48.1 / 66.7 / 59.9 dB
     - 27.6 / 34.5 / 34.3 dB
   * - ss_cold
     - 1.8 / 3.3 / 5.5 V
     - 60.4 / 77.9 / 61.3 dB
     - 52.7 / 59.3 / 60.6 dB
     - 30.2 / 32.4 / 32.7 dB
   * - ff_hot
     - 1.8 / 3.3 / 5.5 V
     - 68.3 / 75.0 / 54.0 dB
     - 48.1 / 61.2 / 53.6 dB
     - 26.9 / 35.8 / 36.8 dB

On a supply ramp VREF carries the slope times the rejection's time
constant, VREF/VDD at 100 kHz divided by 2 pi 100 kHz: 72 ns at the worst
point (ff_hot, 1.8 V), so that the 300 us ramp to 5.5 V moves VREF by about
1.3 mV and a 100 mV/us ramp by about 7 mV. On the brown-out testbench's
100 mV/us fall from 3.3 V, VREF moves by 0.69 % at most, in the first
1.5 us of the fall, and by 0.64 % at most during the rest of it (codes 1FH
and 20H, every corner).

The noise testbench (``benches/noise.sp``) runs ``.noise`` at code 00H from
the operating point of a transient, at each corner's own supply. The kit's
res_xhigh_po body is nearly silent in ngspice's ``.noise``, so the testbench
puts an ordinary resistor of the same value across RA, RB, R1 and the
conducting trim branch, with its conductance cancelled by a noiseless VCCS.
The amplifier's, start-up's and reset's resistors stay silent, so the
figures are low by their share. Below 1 kHz the input pair's flicker noise
dominates, and the 10 Hz density moved between 7 and 24 uV/rtHz between two
revisions that differed only in the zero resistor (``make noise``, extracted
core); the figures in the table above are those of revision 30389a3.

Power-up and reset
------------------

On a VDD ramp the start-up pulls the amplifier's output bias down until the
core's branches carry current, and lets go once the core has formed. RSTB
rises when the reset comparator reads VDD above its rising threshold, the
regulation detector's REG is high and a hold of 10 to 20 us has run out.
The core sees code 00H until RSTB rises. The loader then waits two clocks
in its synchroniser and sixteen more, strobes the memory, and latches the
code one clock later, so the trimmed VREF follows RSTB by 18 to 19 clocks
of the 1 MHz clock (power-up curve under Curves).

Whatever the order of the supplies, RSTB stays low until both are up: with
VDDL absent (below about 1.29 V) the hold is held off, the trim block keeps
its switches at code 00H from the VDD side, and a VDDL that arrives after
VDD gives the loader a reset of its own. Before its first rise RSTB peaks
at 0.011 V at most, with VDDL before, with and after VDD.

.. list-table::
   :header-rows: 1

   * - Event
     - Condition
     - Value
     - Source
   * - RSTB rises
     - 10 us ramp from 0 V to 1.8 to 5.5 V
     - 26 to 44 us after the ramp starts
     - powerup, every corner
   * - RSTB rises
     - 300 us ramp to 1.8 or 5.5 V
     - at VDD = 1.67 to 2.10 V
     - powerup, every corner
   * - code latched
     - after RSTB rises, 1 MHz clock
     - 18 to 19 clocks
     - logic testbench and powerup
   * - VREF within 1 % of its trimmed value
     - after VDD crosses 1.8 V, 300 us ramp to 5.5 V
     - 100 us (0.106 % left at ff_hot, 0.197 % with code 1FH at ff_hot)
     - powerup
   * - RSTB falls
     - VDD falling at 4 mV/us, code 00H
     - about 1.60 V
     - por, brownout

Before the loop takes over, VREF follows the supply while the start-up pulls
VPB down against the compensation capacitor: on the 10 us ramp to 5.5 V it
peaks at 2.61 V (ss_cold), 2.58 V (tt) and 2.54 V (ff_hot) before RSTB first
rises, and on the 300 us ramps at 1.34 V at most. RSTB is low meanwhile. The
goal of 1.5 V is not met on the fast ramps (powerup testbench, vref_peak_v).

Reset conditions
~~~~~~~~~~~~~~~~

RSTB rises when all of these hold:

- the comparator reads VDD above its rising threshold (1.68 V nominal), against a tap of a 5 Mohm string on VREF;
- REG is high: the core carries current, it has formed (INB - EMIT above n VT ln 2), the loop balances (INB - INA above about -23 mV) and the amplifier's first stage has swing left (VPB at least n VT ln 2 above a replica of its output stack);
- the collapse test reads VREF above its level, about 0.8 to 1.0 V over the corners (the test alone, schematic, VREF ramped at 10 mV/us);
- VDDL is present: a tap of VDDL against VREF / 2 reads it absent below 1.28 to 1.30 V and present above 1.33 to 1.35 V;
- a hold of 10 to 20 us has run out since the last of REG low, VREF collapsed, VDDL absent and VDD slewing faster than about 30 mV/us.

The comparator only gates the release before the first rise, so slow ramps see the thresholds themselves. The hold is emptied about 0.3 us after RELEASE rises, through a delayed copy of RELEASE, so the release latch has set before the hold that gates it is withdrawn, and RELEASE rises exactly once before RSTB does (row release_single, time steps under 1 ns around each end of the hold). Once released, RSTB falls when the comparator reads VDD below its falling threshold (1.60 V nominal), when VDDL is lost, or when the collapse test reads VREF below its level, and every such fall starts a full hold. The trim block holds its switches at code 00H from the VDD side while RELEASE is low, so the core sees 00H whatever the order of the supplies, and the loader sees a reset whenever VDDL arrives after VDD.

A loaded code moves VREF by 0.19, 0.24 and 0.32 % a code at -40, 27 and 125 C, so the comparator's reference tap follows TRIM[5:2], rounded to the nearest group of eight codes. Each tap sits at 0.25 of VREF divided by the geometric middle of the ratio that its group gives over temperature, so the falling threshold with a code loaded stays within about 2.4 % of its 00H value.

The collapse test does not share the core's bias. Two PNP branches fed from VREF (one unit, and eight units under 1.1 Mohm) balance where VREF = VEB + (RA / RB) VT ln 8, a level that does not fall with VREF, and a native pair biased from VDD through 20 Mohm reads them. Its load sources 0.55 of the tail, so a VREF too low to bias the branches reads as collapsed. While VREF is collapsed it also pulls VPB down through 4 Mohm, which restarts a core left in its zero-current state with VDD up. The kick's switch takes a full-swing logic level that is at VSS while VREF is good, so like the start-up bypass it carries no current in steady state (row restart_kick_off). It is a coarse test: code loads and VREF's ordinary transients do not reach it.

RSTB is driven from VDDL by a PMOS that both the VDDL-side and the VDD-side inverses of RELEASE must turn on, and pulled down by an NMOS from either side, so it follows RELEASE at any VDDL from 0.9 V. A 10 Mohm resistor pulls RSTB down when neither supply drives it (0.18 uA from VDDL while RSTB is high).

What a high RSTB means
~~~~~~~~~~~~~~~~~~~~~~

The rows below are those of the run named under Electrical characteristics. While RSTB is high, VREF is within 1 % of its expected value (the settled value at code 00H until the code loads, the trimmed value from 2 us after the load), except for at most 2 us at a stretch and while VDD moves faster than 0.2 V/us (and 2 us after), and it is never more than 10 % off for more than 2 us, whatever the supply does. The brown-out testbench judges this over the whole of each of its runs, and the collapse testbench with VREF shorted and with the core forced to its zero-current state after release.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Worst
   * - brownout_valid
     - RSTB high with VREF outside 1 %, VDD slopes above 0.2 V/us and 2 us after left out
     - 2 us
     - 0 us
   * - brownout_collapse
     - RSTB high with VREF outside 10 %, nothing left out
     - 2 us
     - 0 us
   * - collapse_reset
     - RSTB high with VREF outside 10 %, VREF shorted for 10 us, then VPB held at VDD for 10 us
     - 2 us
     - 1.28 us
   * - brownout_vddl_follow
     - RELEASE falling to RSTB below half of VDDL, VDDL dipped to 0.9 V for 20 us
     - 1 us
     - 0.85 ns
   * - brownout_hysteresis_1f_slow, _20_slow
     - hysteresis with code 1FH or 20H loaded, VDD at 1 mV/us
     - 30 to 120 mV
     - 36.7 to 110.7 mV

Brown-out
---------

Once released, RSTB falls when VDD drops below the falling threshold, when
VDDL is lost, or when VREF collapses. The loader clears TRIM at once, so the
core is back at code 00H, and every fall starts a full hold. When the supply
returns, RSTB rises again only through the same conditions as at power-up,
and the loader reads the memory again. The brown-out testbench runs code 1FH
and code 20H through fast dips to 1.45 and 1.5 V, a 185 mV/us recovery and
ramps at 4 mV/us and 1 mV/us across the thresholds, and the supply orders
with a VDDL dip to 0.9 V for 20 us.

A part with code 20H stored does not hold its release while VDD lies
between the rising threshold and about 1.74 V, at every corner. The load switches the
comparator's reference to the 20H tap about 140 ns before VREF has fallen by
the code, so the comparator clears the release, the code returns to 00H, and
the part releases and loads again after each hold (row brownout_reload,
listed in ``signoff/pending``).

Trim
----

The code is a 6-bit two's complement number, TRIM5 being the sign: 20H is
the lowest VREF, 00H the middle of the range and 1FH the highest. Each
code raises VREF by about 0.24 % at 27 C, 0.19 % at -40 C and 0.32 % at
125 C, because the ladder trims the PTAT term. The trim is monotonic over
all 64 codes.

Production trim is done once, at 27 C and 3.3 V: with the code pins at 00H
and RSTB high, VREF is measured, and the code that brings VREF nearest
1.219 V is stored in the memory. The target lies between 1.21 V and the
simulated core's zero-drift value, because ngspice loses the resistor's
temperature coefficient (``doc/error_budget.rst``). The project's
testbenches find the code by a search of three or four codes around the
estimate from code 00H and the nominal step.

The ladder puts six switched branches of one 201 kohm unit (weights 1 to 32, TRIM5 inverted so that code 00H is mid-range) in parallel with the core's R1, and so trims the PTAT term. Each switch is a native NMOS at the EMIT end, 1 um long with 2 um of width per unit of weight, and each has a dummy of its own size on EMIT whose gate moves in antiphase from a matched slow buffer, so that a loaded code moves VREF without a charge kick: a step from code 10H to 30H in one tt mismatch sample peaks at 1.257 V and dips to 1.154 V on its way from 1.250 V to about 1.158 V (schematic, a one-off run of that step). The level shifters take TRIM[5:0] from VDDL to VDD only while RELEASE is high.

Trim loader
-----------

``flow/config.mk`` takes the loader (``rtl/trim_loader.sv``, read by Yosys's slang frontend) through the stock OpenROAD flow scripts on sky130hd, into a die of 50 by 50 um with a core of 39.6 by 38.1 um. The flow repairs and reports timing at two corners in one session, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a hold margin of 0.1 ns, and ``flow/constraint.sdc`` derates every cell and net delay by 5 % early and late at both. The ports are constrained for their neighbours, with inputs driven by a sky130_fd_sc_hd__buf_2 and 20 fF on each output:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 1 MHz, 1 ns setup and 0.1 ns hold uncertainty
     -
   * - nvm_read
     - output delay 900 ns max, 0 min
     - the strobe reaches the memory within 100 ns of the clock edge
   * - nvm_data[5:0]
     - input delay 600 ns max, 0 min
     - the memory answers 500 ns after the strobe, and the code is latched on the next edge
   * - trim[5:0]
     - output delay 500 ns max, 0 min
     - the level shifters take the code without a clock, and half a period is left for the wiring
   * - rst_n
     - at most 1000 ns to any register, no removal check
     - asynchronous to clk, and every register but the synchroniser stays idle until the synchroniser's second stage rises

The flow testbench (``python3 -m nitstay.flow``) runs the flow and its KLayout DRC in a folder of its own under the run's, then reads the final reports. It counts the markers of the KLayout DRC, the detailed router's violations and the antenna checker's violated nets, and checks the last two against the counts in the route log, because a clean run leaves those reports empty. The worst slack at each corner comes from ``flow/corner_slack.tcl``, which the flow runs in its final timing session on the extracted parasitics, and a final SDC without the 5 % derates fails the testbench.

In one run of ``signoff sim signoff/nitstay.toml flow --corner tt`` on revision 8981e38 (routed layout, OpenRCX parasitics), the loader has 57 standard cells (14 flip-flops, 20 logic gates, 3 clock buffers and 20 buffers that the flow put at the ports and for hold) besides 16 taps and 120 fillers. It has no DRC, routing or antenna violation. The worst setup slack is 96.88 ns at the slow corner, on the memory strobe's 100 ns budget, and the worst hold slack 0.11 ns at the fast corner, between the synchroniser's stages. The run took 2 min 59 s of wall time and 3.0 CPU minutes on the shared 8-core machine.

Real-number model
-----------------

``rtl/nitstay_model.sv`` models the IP with real numbers, for records too long for the transistors. VREF follows the core's equation, with T in kelvin and x = T / 300.15 K:

::

    VREF    = VEB + (RA / R1(code)) n VT ln 8 + line_gain (VDD - supply_reference)
    VEB     = vg0 (1 - x) + veb_27 x - (eta - 1) VT ln x + emission VT ln (I / I00)
    n       = ptat_n + ptat_n_tc1 (T - 300.15) + ptat_n_tc2 (T - 300.15)^2 + ptat_n_current (I / I00 - 1)
    R1(code) = R1 in parallel with the branches that the code turns on, the branch of weight w being 16 / w units

I / I00 is the branch current against that of code 00H at the same temperature. The pair's n rises with temperature and current as Q1 nears its knee current. res_xhigh_po loses its temperature coefficient in ngspice, so resistor_tc is 0 for agreement with the transistors. The kit's body value, -1.47e-3 per K, would raise the current by 17 % and VREF by 5.7 mV at 125 C, and lower VREF by 2.0 mV at -40 C (model, code 00H, 3.3 V), and the model carries it as a stated term.

RSTB rises when the core has formed (form_us after VDD reaches 1.55 V), VDDL is above 0.8 V, the hold (hold_us) has run out since the last of a VDD rise faster than 30 mV/us, REG low and VDDL absent, and VDD is above VREF(00H) tap_0 / sense_rising. It falls when VDD drops below VREF(code) tap(code) / sense_falling, with the tap picked by (code + 4) >> 3, or when VDDL or the core is lost. The core sees code 00H until the release. The divider shares come from the resistor lengths in ``cells/por.spice`` by the kit's equations, which puts the thresholds at 1.672 V rising and 1.600 V falling for VREF at 1.2054 V. startup_us is the time from VDD crossing 1.8 V to the release, plus 19 periods of the 1 MHz clock: two for the loader's synchroniser, sixteen counted and up to one for the phase of the first edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - vdd
     - input real
     - supply, V
   * - vddl
     - input real
     - logic supply, V
   * - temp
     - input real
     - temperature, C
   * - trim
     - input logic [5:0]
     - code from the loader, two's complement
   * - vref
     - output real
     - V, 0 until the core has formed
   * - rstb
     - output logic
     - active-low reset in the 1.8 V domain, 1 when released
   * - startup_us
     - output real
     - start-up delay from VDD crossing 1.8 V to the code latched

The parameters are real module parameters whose defaults are the model testbench's fit at tt.

Model testbench
~~~~~~~~~~~~~~~

The testbench ``model`` (``nitstay/model.py``) takes the model's parameters from block runs at each corner and compares the model with the transistors:

1. A PNP block: Q1's unit and Q2's eight units at three PTAT currents (0.8, 1 and 1.25 times 3 uA at 27 C) at -40, 27 and 125 C, by operating points. It gives vg0, eta, emission and the pair's n against temperature and current.
2. The core and the trim block wired as in the trim testbench, at the corner's supply and temperature, one code every 10 us after the release (gear, reltol 1e-4, steps of at most 0.25 us). Code 20H gives RA / R1 and code 00H the unit. INA at code 00H places the core's current against the block's, which gives veb_27 and RA. Code 00H at the supply farthest from the corner's gives the line term, and the rise of REG on the 10 us power-up ramp gives form_us.
3. The same circuit at the other two of -40, 27 and 125 C, at two supplies.

The model then runs under Icarus (``benches/model/points.sv``) at every point. Of these, 24 were not used by the fit: each branch alone (codes 30H, 28H, 24H, 22H and 21H), codes 3FH and 1FH, and codes 00H, 1FH and 20H at the other supplies and temperatures. vref_err_mv is the largest difference over them. The model takes the branch weights from the ladder's design and only the unit from code 00H, so a branch of the wrong weight shows as a difference: the planted fault ``tests/cases/fault_trim_branch.patch``, the weight-8 branch with one of its two strings, reads 14.6 mV at tt (weight_8 = 3.99). The testbench also prints each parameter and each branch weight as measured (weight_1 to weight_16, in 32nds of the weight-32 branch), and writes every point to comparison.txt in its run folder.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_err_mv
     - Worst point
     - CPU seconds
   * - tt
     - 1.58
     - 5.5 V, 125 C, code 1FH
     - 42 to 47
   * - ss_cold
     - 1.50
     - 5.5 V, 125 C, code 1FH
     - 44 to 46
   * - ff_hot
     - 1.53
     - 5.5 V, 125 C, code 1FH
     - 42 to 43

vref_err_mv and the worst point come from the clean-clone run of 30389a3 (extracted core, schematic reset and trim). The CPU seconds come from ``signoff sim signoff/nitstay.toml model`` at each corner on revision 25bf0ad, as user plus system from ``/usr/bin/time`` over two runs at each corner, two runs at a time. The worst point lies at the highest supply and temperature with code 1FH, where INB - INA grows with the code (0.11 mV at code 00H and 0.22 mV at code 1FH in the ff_hot fit run) and the line term, taken at code 00H, falls short.

``make model-sweep`` runs the model alone with its defaults over 1.8 to 5.5 V, -40 to 125 C and all 64 codes, and writes ``build/model_sweep.txt``. One run on revision a0d6bba picked code 5 as nearest the 1.219 V trim target at 27 C and 3.3 V, with a trimmed error of 0.865 % (10.46 mV) and 31.3 ppm/C of drift at 3.3 V. With the kit's resistor coefficient the same code gives 0.896 % and 21.7 ppm/C (model figures).

Layout
------

``layout/core.py`` draws the core cell with klayout.db, and ``make layout`` writes it to ``build/layout/core.gds``. Its three blocks stand side by side under one channel of met2 tracks that carries the cell's ports: the bandgap core on the left, the amplifier in the middle and the start-up with the regulation detector on the right. Inside each block the devices stand in rows with a channel of met2 tracks above each row, met1 stubs down to the terminals and met3 lanes between channels. The wiring is explicit, with no router.

.. list-table::
   :header-rows: 1

   * - Block
     - Arrangement
     - Reason
   * - bgr_core, PNPs
     - 5 by 5 array of the kit's W3p40L3p40 cells at 7.08 um pitch: Q1 in the centre, the eight Q2 units around it, 16 dummies in the outer ring with every terminal on VSS
     - Q1 and Q2 share one centroid, and every active unit sees the same neighbours. The kit's cells do not abut: at 6.7 um their collector taps stand 0.26 um apart against 0.27 um.
   * - bgr_core, resistors
     - one row of 34 stripes, 2.85 by 15 um at 3.23 um pitch: a dummy, RA and RB alternating, the two R1 units, RB and RA alternating, a dummy
     - Interdigitated against gradients, with identical heads and contacts on every stripe so that the head resistance cancels in the ratios. The centroids of RA and RB fall 0.57 pitch either side of the centre, that of R1 on it.
   * - bgr_amp, input pair
     - each device as two W = 20 um halves in one row, A B, tap, B A
     - Common centroid. One diffusion of four halves would leave n diffusion more than 15 um from a p tap.
   * - bgr_amp, folded cascode
     - tops and their cascodes A B B A; the loads and the replica as a 2 by 3 common centroid facing across a channel; degeneration resistors interleaved about one centre
     - Matched currents into the fold and the output stack.
   * - bgr_amp, compensation
     - XCVP as one 50 by 71.65 um MIM in the free corner above the bandgap core, nz on the met4 top plate and VDD on the met3 bottom plate. XRZ as four 2.85 by 12.5 um stripes at the left end of the amplifier's resistor bank, joined to the top plate by a met4 riser over bare field. XCFOLD as a 9.85 um square MIM over empty field beside the native devices, f1 on its top plate and VSS on its bottom plate.
     - Capacitance from VPB or nz to ground costs supply rejection, so the bottom plate's capacitance to the substrate falls on VDD and nz reaches the capacitor away from other wiring. VPB takes the top track of the core's channel, next to VDD alone. XCFOLD's drop to f1 stays clear of VPB and VDD.
   * - start-up bypass
     - XRBY as two 0.35 by 45 um stripes beside XRS, in the detector block's resistor group
     - One more pair of narrow stripes at the group's pitch.
   * - detector
     - each 1:2 native pair as the unit between the halves of the doubled device
     - A gradient along the row moves both sides alike.

Magic extracts the layout with capacitance only, and ``make extracted`` joins the series resistor stripes and the parallel transistor fingers of its netlist into one instance each (``nitstay/merge.py``), as the schematic lists them, because every kit device costs time at each step of a transient: with the 32 resistor units of the bandgap core as separate instances, one trim testbench run at tt took 59 s against 34 s (schematic core, one-off runs). Couplings under 1 fF are moved to ground on both of their nets, which keeps each net's total and took 8 % off a trim testbench run at tt (one-off runs side by side). The joined netlist, ``build/layout/core.spice``, is what every testbench simulates in place of the core's schematic (``signoff/nitstay.toml``), and what ``signoff/core.toml`` holds to the drawn core's own row. A planted fault (``tests/cases/fault_layout_r1_joint.patch``) cuts the bridge between the two R1 stripes, and LVS must refuse it.

The figures below are signoff's, from ``signoff/core.toml`` in the run of revision 30389a3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core area (bounding box, ``core.area_um2``)
     - 38994 um2 (275.9 by 141.4 um)
   * - Wiring capacitance of the joined netlist (``core.wiring_fF``)
     - 1780 fF (a coupling moved to ground counts on both nets), of which about 320 fF is Magic's count of the MIM top plates' overlap with their own bottom plates, on top of the devices
   * - Devices after joining
     - 117, as in the schematic

.. image:: core_layout.png

The picture is made by ``make picture`` (``layout/picture.py``) from the built layout, with wells, diffusion, poly, resistors, the metals and the MIM layer shown.

Simulation caveats
------------------

- The kit's res_xhigh_po loses its temperature coefficient in these
  ngspice models, so the simulated core current is PTAT and the simulated
  drift differs from silicon's. The real-number model carries the kit's
  coefficient as a stated term that is zero for agreement with the
  transistors (Real-number model).
- ngspice's devices are silent in transient, so no transient figure here
  includes noise. The noise figures come from ``.noise`` at the operating
  point, in which res_xhigh_po is nearly silent: the noise testbench gives
  the bandgap core's resistors and the conducting trim branch noisy twins,
  and the amplifier's, start-up's and reset's resistors stay silent.
- The core is extracted with capacitance only (no wire resistance), and its
  couplings under 1 fF are moved to ground. The reset and trim blocks are
  schematics with estimated wire loads.
- Operating points by Newton iteration can land on false solutions of the
  resistor model, so every figure comes from the end of a transient, and
  the testbenches rerun a point that does not settle with another
  integration method.
- Mismatch is simulated only where a row asks for samples (30 fixed seeds
  at each corner), and the trimmed error over mismatch is a record outside
  CI (``make trimmed-mismatch``).

Curves
------

Made by ``make plots`` (``nitstay/plots.py``) from the run folders of the
sign-off run named under Electrical characteristics, extracted core.

.. image:: plots/powerup.png

Power-up at tt, VDD ramped to 3.3 V in 10 us: RSTB, the memory strobe and
the code load.

.. image:: plots/vref_temperature.png

VREF after trim against temperature at 1.8, 3.3 and 5.5 V, at each corner.

.. image:: plots/vref_supply.png

VREF at code 00H against the supply, at each corner.

.. image:: plots/trim_transfer.png

VREF against the trim code at 27 C and 3.3 V, 30 mismatch samples at tt.

.. image:: plots/reset_thresholds.png

RSTB against VDD on the reset testbench's slow ramps at tt, one mismatch
sample.

.. image:: plots/supply_rejection.png

VREF/VDD at code 00H against frequency, at each corner's own supply.
