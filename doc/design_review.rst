Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
saw only the requirements and the plan. A second reading of the plan added
cases S1 to S3. Each row gives the failing case, its severity, the fix and the
row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A g5v0d10v5 trim switch at EMIT cannot conduct at 1.55 to 1.8 V,
       slow and cold, so the 32-weight branch opens.
     - serious
     - Native switches at the EMIT end, at most 0.3 % of their branch at
       1.55 V, slow and cold.
     - line_regulation, regulation_1v55, trim rows
   * - R2
     - An enhancement start-up diode stops VPB near 0.85 V, so MPOUT never
       conducts at 1.8 V, slow and cold.
     - serious
     - MN2 is a native diode.
     - startup_zero_state at 1.55 V
   * - R3
     - No plain pull-up both starts the core at 1.55 V and loses to MN0 at
       5.5 V, fast and hot.
     - serious
     - MP0 has a 2 Mohm res_xhigh_po source resistor, and MN0 is four unit
       copies.
     - startup_off at 5.5 V, startup_zero_state at 1.55 V
   * - R4
     - On a ramp the Miller capacitor starts the core, so a power-up run
       passes with a dead start-up circuit.
     - serious
     - A testbench from the zero-current state (VPB held at VDD, VREF at 0 V),
       and a VDD-to-VPB capacitor.
     - startup_zero_state
   * - R5
     - A ready signal high at power-up lets RSTB rise before the core has
       formed.
     - serious
     - REG powers up low and rises only while the loop regulates, and RSTB
       waits 10 to 20 us of REG.
     - release_after_core
   * - R6
     - Below the core's headroom the comparator can read high while only the
       weak pull-down holds RSTB.
     - serious
     - REG falls when the loop saturates: it also requires VPB above a
       replica floor of the output stack, and core current. The reset
       testbench starts at 0 V and reports the first rise of RSTB.
     - por_rising, release_after_core, brownout_release
   * - R7
     - Hysteresis collapses once trimmed, because the falling threshold uses
       the trimmed VREF.
     - serious
     - Nominal hysteresis of 100 mV (taps 0.180 and 0.191), and a reference
       tap that follows the loaded code.
     - por_hysteresis, brownout_hysteresis_1f, brownout_hysteresis_20
   * - R8
     - Trimming to 1.21 V leaves a slope at 125 C, and the trimmed budget did
       not close.
     - serious
     - Trim target 1.219 V, between 1.21 V and the zero-drift value.
     - vref_trimmed, function; ``make trimmed-mismatch``, recorded in the
       error budget
   * - R9
     - Narrow resistors give 35 mV of 3-sigma spread at 00H and break the
       carry step.
     - serious
     - Core unit 2.85 um wide; ladder of one 0.69 um unit, the 32-weight
       branch 791 um2.
     - vref_untrimmed, trim_step_min, trim_step_max
   * - R10
     - VPB lags a fast ramp to 5.5 V, so VREF overshoots while RSTB may rise.
     - serious
     - VDD-to-VPB capacitor of about Cc less the gate of MPOUT.
     - startup_settling, release_after_core at 5.5 V
   * - R11
     - The bypass limit was looser than the accuracy budget.
     - minor
     - Locked limit 5 nA.
     - startup_off
   * - R12
     - RA/R1 = 10 puts 00H at 1.238 V.
     - minor
     - RA/R1 = 9.1 with the ladder at 00H, from the simulated VEB.
     - vref_untrimmed
   * - R13
     - PSRR at 100 kHz is far below 35 dB.
     - minor
     - VDD-to-VPB capacitor; psrr stays a printed stretch row.
     - psrr
   * - R14
     - The VDD/3 divider is set by parasitics while its diodes carry
       femtoamps.
     - minor
     - MIM capacitors across the three diodes.
     - startup_zero_state, powerup at ss_cold
   * - R15
     - A measured 1.8 V crossing may never occur with source resistance.
     - minor
     - The 1.8 V instant is taken from the stimulus.
     - startup_settling
   * - R16
     - The reset centre and current budget were off.
     - minor
     - Centre 1.68 V; budget corrected.
     - por_rising, supply_current
   * - S1
     - MN0 can beat MP0 before any PNP conducts, leaving a dead state that the
       amplifier offset decides.
     - serious
     - MN0 is gated by FORMED, which rises only when INB - EMIT exceeds
       n VT ln 3, about two thirds of the drop across R1.
     - startup_zero_state, powerup, and startup_offset (zero-current state
       at 1.8 V with 2.3 mV of offset of either sign, every corner)
   * - S2
     - REG drops while a large code loads; if REG held RSTB the part would
       reset endlessly.
     - serious
     - REG and its hold gate only the rise of RSTB; once released, only the
       comparator or loss of its tail pulls RSTB low.
     - function at both ramps; brownout at ff_hot (code 1FH loaded at
       125 C)
   * - S3
     - Loading a code of +20 at 125 C cancels the reset hysteresis, so RSTB
       oscillates on a slow supply.
     - serious
     - The VREF tap of the reset comparator follows TRIM[5:2], rounded to
       the nearest group of eight codes.
     - brownout_hysteresis_1f, brownout_hysteresis_20

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run against cases that
its designers had not been given. Cases H1 to H9 came from that reading, and
V1 to V6 from the review of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - After a dip to 1.45 V and a 10 us recovery, REG stayed high and RSTB
       rose with VREF 4 to 7 % above its settled value.
     - serious
     - The hold restarts while REG is low, while VDDL is absent and while
       VDD slews faster than about 30 mV/us.
     - brownout_release (brownout testbench, every corner)
   * - H2
     - With VDD at 0 V RSTB followed VDDL up to 0.87 V, and with VDDL after
       VDD the level shifters settled by mismatch and the loader saw no
       reset.
     - serious
     - A capacitor from VDDL holds the output stage low without VDD. The
       trim block forces 00H from the VDD side until RELEASE. A VDDL
       detector in the VDD domain clears the release and restarts the hold.
     - supply_order_reset, brownout_reload (runs with VDDL before, with
       and after VDD)
   * - H3
     - CI spent 280 to 411 CPU minutes against a budget of 150.
     - serious
     - One resistor instance per series string and per set of parallel
       strings, a breakpoint-free bench clock, a short trim search, five
       temperatures in CI, shorter reset and start-up testbenches, and a
       trim testbench on the core and trim block alone with the release
       driven from a source.
     - CPU minutes by testbench in the README
   * - H4
     - A mismatch sample toggled RSTB at ss_cold.
     - serious
     - The formed detector in the core flickered in that sample and fired
       the start-up again. Its pair is larger and its threshold a third of
       the PTAT drop.
     - por_hysteresis at ss_cold, 3 sigma
   * - H5
     - RSTB rose at 1.263 V on the 300 us ramp at tt, with the loop
       saturated.
     - serious
     - REG also requires VPB above a replica floor of the output stack.
     - release_after_core, por_rising
   * - H6
     - A loaded code cancelled the hysteresis.
     - serious
     - The reference tap of the reset comparator follows the upper trim
       bits.
     - brownout_hysteresis_1f, brownout_hysteresis_20
   * - H7
     - An example deck was referenced by nothing.
     - minor
     - Removed.
     - none
   * - H8
     - The trimmed accuracy with mismatch was not shown.
     - serious
     - A 30-sample sweep of the trimmed error as a recorded make target.
     - ``make trimmed-mismatch``, recorded in the error budget
   * - H9
     - Two terminals of the start-up divider sat on a net that nothing
       else touched.
     - serious
     - Both are on THIRD. A test checks that every net of each cell reaches
       a conducting terminal or a port.
     - tests/test_netlist.py, startup and line rows
   * - V1
     - A hold restarted by the comparator would have raised the measured
       thresholds by 10 to 20 mV.
     - serious
     - The comparator only gates the release.
     - por_rising, por_hysteresis
   * - V2
     - A recovery ramp longer than the hold let RSTB rise during the ramp.
     - serious
     - The slew detector holds the timer in reset for the whole ramp.
     - brownout_release (dip to 1.5 V, recovery to 5.5 V at 185 mV/us)
   * - V3
     - With VDDL after VDD the loader saw no reset and the core an
       undefined code.
     - serious
     - As H2.
     - brownout run with VDDL after VDD (code 1FH)
   * - V4
     - The CI budget did not close.
     - serious
     - As H3.
     - CPU minutes by testbench in the README
   * - V5
     - Tap selection by the upper bits alone leaves a one-sided residual.
     - minor
     - Nearest rounding, (c + 4) >> 3 over nine taps, with TRIM2 as a
       fourth select line; the end taps placed for the trim's larger effect
       at 125 C.
     - brownout_hysteresis_1f, brownout_hysteresis_20
   * - V6
     - A fixed 100 mV swing margin would keep REG low below 1.655 V at
       ss_cold.
     - minor
     - The margin is n VT ln 2 against a replica at the stack's current;
       n VT ln 8 held REG low to 1.72 V at sf, -40 C (crossed corners).
     - por_rising at ss_cold, 3 sigma; release_after_core

Review of the signed-off build
------------------------------

The build that first signed off was read again as netlists and waveforms and
run against the review's own supply waveforms. Cases H10 to H15 came from that
reading and W1 to W5 from the review of the revised plan. The figures below
come from the clean-clone run of revision 1d6b4fe (extracted core, reset and
trim as schematics) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H10
     - VREF/VDD rose 20 dB a decade from 0.0039 at 1 kHz to 0.39 at
       100 kHz, so VREF carried a ramp's slope times 0.5 to 0.64 us, and
       code 20H missed startup_settling on the 300 us ramp to 5.5 V
       (1.049 %).
     - serious
     - The dominant capacitor (7.2 pF through 35 kohm) sits between VPB and
       VDD, with no capacitor from VPB to VREF, and 200 fF from the fold
       node f1 to ground returns the current of VPB's own capacitance. The
       start-up bypass got a 500 kohm resistor, because the unlimited
       bypass left the core cycling for 40 us at 3.3 V, ss_cold. Now 26.9
       to 36.5 dB at 100 kHz, 62.5 degrees of phase margin at worst, and
       0.153 % of settling with either code.
     - supply_rejection (psrr at every corner, 1.8, 3.3 and 5.5 V),
       startup_settling_codes, phase_margin, startup_zero_state_mid
   * - H11
     - On the dip from 3.3 to 1.45 V in 2 us VREF fell to 0.18 V with RSTB
       high.
     - serious
     - The fall no longer couples VREF down through the compensation. The
       reset block has a collapse test with its own bias: two PNP branches
       fed from VREF balance at about 0.8 to 1.0 V, a pair biased from VDD
       through 20 Mohm reads them, and a collapsed VREF clears the release
       latch and pulls VPB down to restart the core. Over the brown-out
       runs RSTB is never high with VREF outside 1 % (slopes above
       0.2 V/us left out) or outside 10 %. With VREF shorted or the core
       forced to zero current after release, RSTB falls within 1.3 us at
       every corner. Figures of H11 to H17 come from the clean-clone run
       of 30389a3.
     - brownout_valid, brownout_collapse, collapse_reset, fault
       fault_collapse_latch
   * - H12
     - Hysteresis with code 1FH shrank to 15 mV at 125 C, VDD at 0.65 mV/us.
     - serious
     - Each tap sits at 0.25 of VREF over the geometric middle of the ratio
       that its group of codes gives over -40 to 125 C, the end taps for
       codes 1FH and 20H alone, and the base hysteresis went from about 97
       to 73 mV. At 1 mV/us with a loaded code: 36.7 to 110.7 mV over the corners.
     - brownout_hysteresis_1f_slow, brownout_hysteresis_20_slow,
       por_hysteresis
   * - H13, H14
     - RSTB stayed at a dipped VDDL for 20 us, the VDDL-present detector
       tripped at 0.8 to 1.0 V, and RSTB had no pull-down of its own.
     - serious, minor
     - A tap of VDDL is compared with VREF / 2, so VDDL reads absent below
       1.28 to 1.30 V and present above 1.33 to 1.35 V at every corner and
       supply. A VDD-domain inverter on RELEASE pulls RSTB down, and RSTB
       has a 10 Mohm pull-down. In the dip to 0.9 V RSTB falls within
       1 ns of RELEASE.
     - brownout_vddl_follow, brownout_reload, brownout_valid
   * - H15
     - Before the loop takes over VREF follows VDD, 2.44 V at ss_cold on
       the 10 us ramp to 5.5 V.
     - minor
     - The peak is printed (vref_peak_v) and stated in the datasheet. It is
       now 2.61 V there and 1.34 V at most on the 300 us ramps, because
       the start-up pulls VPB down against the compensation capacitor
       while VDD still ramps. The goal of 1.5 V is not met on the fast
       ramps; a larger bypass resistor lowers the peak (2.31 V at
       750 kohm, schematic) but slows the start-up at 1.55 V to 26 us.
     - powerup (vref_peak_v), signoff/pending (vref_peak)
   * - W2
     - A rejection of 38 dB would leave VREF 1.65 % low on the testbench's
       0.93 V/us falls for 3.9 us.
     - serious
     - 24 dB is gated (a ramp time constant of 0.1 us), 35 dB stays the
       stretch goal, and the 0.93 V/us falls are left to the collapse
       tier of the validity rows. The worst point now gives 72 ns.
     - supply_rejection, psrr (stretch, 30.2 dB at ss_cold in the run of
       30389a3)
   * - W3
     - A 1 % test of REG cannot be built and would trip on every code load.
     - serious
     - The collapse test is coarse (about 0.8 to 1.0 V) and does not test
       accuracy. Code loads do not trip it: no reload is missed in any
       brown-out or power-up run.
     - brownout_reload, collapse_reset
   * - W4
     - A detector of 5 V thresholds has no room for a 1.2 to 1.5 V window.
     - serious
     - The VDDL detector is referenced to VREF (1.28 to 1.35 V at every
       corner); it is valid while VREF is, and the collapse test covers
       the time when VREF is not.
     - brownout_vddl_follow
   * - W5
     - The CI budget did not close with everything added.
     - serious
     - The trim testbench holds a code longer only after a carry and runs
       at a time-step tolerance of 20, which took it from 67.1 to 42.4 CPU
       minutes; the clean-clone run of 1d6b4fe took 133.7 CPU minutes
       (159.1 for a395303), and that of 30389a3, with the collapse and
       release testbenches, 104.3. The drawn reset and trim and the
       CURV-high additions are still to come.
     - README, CI time
   * - H16
     - At ff_hot on the 10 us ramp to 5.5 V the hold restart emptied the
       timer before the release latch had set, so at fine steps RSTB never rose.
     - serious
     - The restart reads RELEASE delayed by about 0.3 us.
     - release_single
   * - H17
     - The restart kick's gate rested on vref_low, about 0.5 V while VREF was
       good, so at 125 C it drew up to 16 nA from VPB.
     - minor
     - The kick takes a full-swing inverse of vref_ok.
     - restart_kick_off

Crossed corners
---------------

The short testbenches of each block (startup, line, loop, por and trim) were
run once, before the compensation to VDD, nominal and outside CI, at the crossings of
``corners/crossed.toml`` that the specification's ranges allow, with
``make crossed`` on revision 72eb338 (schematic). Every crossing completed.
The reset testbench was run again at all eight crossings (``signoff sim
corners/crossed.toml por``) after the swing margin was mended, as the sf,
-40 C row gives; the reset figures are those of that run.
The trim figures are taken at the crossing's own supply and temperature,
where the trim rows (defined at 27 C and 3.3 V) do not apply; they show the
larger effect of the trim at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 22 54 24

   * - Crossing
     - Result
     - Status
   * - ss, -40 C, 5.5 V, high passives
     - startup 8.09 us, line 0.78 mV, 1.55 to 1.8 V 0.51 mV, phase margin
       72.8 deg, reset 1.681 V rising with 100.7 mV hysteresis, trim steps
       0.169 to 0.203 %, ranges 5.7 and 6.0 %
     - met
   * - ff, 125 C, 1.8 V, low passives
     - startup 4.27 us, line 1.44 mV, 0.22 mV, phase margin 71.0 deg, reset
       1.655 V with 95.5 mV, trim steps 0.322 to 0.327 %, ranges 10.0 and
       10.4 %
     - met
   * - sf, -40 C, 1.8 V
     - startup 7.47 us, line 0.56 mV, 0.50 mV, phase margin 70.8 deg, trim
       steps 0.184 to 0.189 %. With the swing margin at n VT ln 8 the reset
       rose at 1.731 V and fell at 1.577 V, 154.0 mV of hysteresis against
       120 mV: the comparator read high at 1.676 V, but REG waited for its
       swing input until 1.718 V (VPB 34 mV above the replica floor at
       1.68 V, with VREF already at 1.204 V). With the margin at n VT ln 2
       the reset rises at 1.680 V with 102.0 mV.
     - missed, mended
   * - fs, -40 C, 1.8 V
     - startup 5.71 us, line 0.90 mV, 0.42 mV, phase margin 71.1 deg, reset
       1.681 V with 100.2 mV, trim steps 0.184 to 0.188 %
     - met
   * - sf, 125 C, 5.5 V
     - startup 5.16 us, line 0.78 mV, 0.25 mV, phase margin 73.5 deg, reset
       1.651 V with 97.7 mV, trim steps 0.313 to 0.336 %
     - met
   * - fs, 125 C, 5.5 V
     - startup 5.35 us, line 1.67 mV, 0.31 mV, phase margin 72.6 deg, reset
       1.655 V with 98.4 mV, trim steps 0.317 to 0.335 %
     - met
   * - ss, -40 C, low passives
     - startup 6.14 us, line 0.94 mV, 0.57 mV, phase margin 69.5 deg, reset
       1.679 V with 97.7 mV, trim steps 0.183 to 0.188 %
     - met
   * - ff, 125 C, high passives
     - startup 6.29 us, line 1.91 mV, 0.18 mV, phase margin 73.7 deg, reset
       1.653 V with 98.7 mV, trim steps 0.319 to 0.337 %. Signoff did not
       judge the 0.18 mV as a figure in mV; the line testbench now declares
       it printed in mV.
     - met
