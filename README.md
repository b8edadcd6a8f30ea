# nitstay

nitstay is a 1.21 V bandgap reference IP on SKY130 for microcontrollers that run directly from a 1.8 to 5.5 V supply over -40 to 125 C. A Kuijk core of substrate PNPs at 1:8 is regulated by a two-stage amplifier whose PMOS output drives VREF and whose dominant capacitor is referenced to VDD, so that VREF holds still while the supply moves. A wide-range start-up forms the core from 1.55 V, a power-on-reset comparator holds RSTB low until the supply and the core are up, and a 6-bit trim ladder across the core's PTAT resistor takes a two's complement code that a small SystemVerilog loader copies from the non-volatile memory after reset. The main figure is VREF within 2 % of 1.21 V after one trim at 27 C and 3.3 V.

Every block is transistors. The core cell (amplifier, start-up, bandgap core and regulation detector) is drawn and simulated as extracted; the reset and trim blocks are simulated as schematics with estimated wire loads.

## Block diagram

```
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
```

The datasheet, `doc/datasheet.rst`, describes the blocks, pins, electrical characteristics, power-up and reset timing, brown-out, trim, layout, the real-number model and the loader's flow, with curves from the sign-off run.

## Results

Every figure below is the worst over the corners tt, ss_cold and ff_hot, from one run of `.ci/run` on a clean clone of revision 30389a3 (`SIGNOFF PASS` on `core.toml`, `SIGNOFF OPEN` on `nitstay.toml` with brownout_reload the one failed row, which `signoff/pending` lists). The view says what was simulated: extracted means the drawn core's extracted netlist with the reset and trim blocks as schematics (signoff's own table says "on the schematic" for these rows, because not every block is drawn), core alone means the extracted core with its real loads in `signoff/core.toml`, model means the real-number model against the transistors, and logic and flow mean the loader's RTL and its routed layout. Mismatch rows are judged over 30 fixed-seed samples, and their figure is the worse of mean minus and mean plus 3 sigma. Rows marked own are the project's, in `signoff/nitstay.toml`; the others are locked in `signoff/nitstay.limits.toml` and `signoff/core.limits.toml`. The stretch rows gate nothing.

| Row | Limit | Worst figure | Where | Testbench | View | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 2 % | 0.863 % | tt, 300 us ramp to 5.5 V | powerup | extracted | met |
| function | at most 2 % | 0.863 % | tt, 300 us ramp to 5.5 V | powerup | extracted | met |
| vref_trimmed | at most 2 % | 0.904 % | ss_cold | trimmed | extracted | met |
| drift (stretch) | at most 40 ppm/C | 27.6 ppm/C | tt, 3.3 V | trimmed | extracted | met |
| startup_settling | at most 1 % | 0.106 % | ff_hot, 300 us ramp to 5.5 V | powerup | extracted | met |
| startup_settling_codes (own) | at most 1 % | 0.197 % | ff_hot, code 1FH, 300 us ramp to 5.5 V | powerup | extracted | met |
| release_after_core | at most 1 % | 0.084 % | ff_hot, 10 us ramp to 5.5 V | powerup | extracted | met |
| startup_off | at most 5 nA | 0.036 nA | ff_hot, 5.5 V | powerup | extracted | met |
| restart_kick_off (own) | at most 5 nA | 0.020 nA | ff_hot, 5.5 V | powerup | extracted | met |
| startup_zero_state | at most 30 us | 18.8 us | ss_cold, 1.55 V | startup | extracted | met |
| startup_zero_state_mid (own) | at most 30 us | 13.1 us | ss_cold, 2.5 V | startup | extracted | met |
| startup_offset (own) | at most 30 us | 14.8 us | ss_cold, 1.8 V | offset | extracted | met |
| supply_current | at most 40 uA | 23.0 uA | tt, 3.3 V | powerup | extracted | met |
| line_regulation | at most 6 mV | 1.44 mV | ff_hot | line | extracted | met |
| regulation_1v55 | at most 6 mV | 0.54 mV | ss_cold | line | extracted | met |
| phase_margin | at least 50 deg | 60.7 deg | ff_hot, 5.5 V | loop | extracted | met |
| phase_margin (core) | at least 50 deg | 60.7 deg | ff_hot, 5.5 V | loop | core alone | met |
| supply_rejection (own) | at least 24 dB | 26.9 dB | ff_hot, 1.8 V | psrr | extracted | met |
| psrr (stretch) | at least 35 dB | 30.2 dB | ss_cold | psrr | extracted | unmet |
| vref_untrimmed | 1.1616 to 1.2584 V | 1.171 to 1.239 V | ff_hot and ss_cold, 3 sigma | trim | extracted | met |
| trim_step_min | at least 0.17 % | 0.211 % | ff_hot, 3 sigma | trim | extracted | met |
| trim_step_max | at most 0.30 % | 0.290 % | tt, 3 sigma | trim | extracted | met |
| trim_range_up | at least 5 % | 7.23 % | ss_cold, 3 sigma | trim | extracted | met |
| trim_range_down | at least 5 % | 7.55 % | ss_cold, 3 sigma | trim | extracted | met |
| por_rising | 1.55 to 1.78 V | 1.607 to 1.731 V | ff_hot and ss_cold, 3 sigma | por | extracted | met |
| por_hysteresis | 30 to 120 mV | 61.1 to 76.9 mV | ff_hot, 3 sigma | por | extracted | met |
| release_single (own) | exactly 1 | 1 | every corner, 1.8 and 5.5 V | release | extracted | met |
| brownout_hysteresis_1f (own) | 30 to 120 mV | 43.0 to 113.0 mV | ff_hot and ss_cold | brownout | extracted | met |
| brownout_hysteresis_20 (own) | 30 to 120 mV | 43.5 to 114.4 mV | ss_cold and ff_hot | brownout | extracted | met |
| brownout_hysteresis_1f_slow (own) | 30 to 120 mV | 39.4 to 106.3 mV | ff_hot and ss_cold | brownout | extracted | met |
| brownout_hysteresis_20_slow (own) | 30 to 120 mV | 36.7 to 110.7 mV | ss_cold and ff_hot | brownout | extracted | met |
| brownout_release (own) | at most 1 % | 0.072 % | tt | brownout | extracted | met |
| brownout_reload (own) | 0 | 1 | ff_hot, slow 20H run | brownout | extracted | pending |
| supply_order_reset (own) | at most 0.2 V | 0.011 V | ss_cold | brownout | extracted | met |
| brownout_valid (own) | at most 2 us | 0 us | every corner | brownout | extracted | met |
| brownout_collapse (own) | at most 2 us | 0 us | every corner | brownout | extracted | met |
| brownout_vddl_follow (own) | at most 1 us | 0.85 ns | ss_cold | brownout | extracted | met |
| collapse_reset (own) | at most 2 us | 1.28 us | ss_cold | collapse | extracted | met |
| model_agreement | at most 4 mV | 1.58 mV | tt | model | model | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | once | logic | logic | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 96.88 ns, 0.11 ns | slow (setup), fast (hold) | flow | flow | met |

The amplifier's dominant capacitor (7.2 pF through 35 kohm) sits between VPB and VDD, and a 200 fF capacitor on the fold node returns the current of VPB's own capacitance to ground. The same run gives a rejection of 54 to 79 dB at 1 kHz, 48 to 67 dB at 10 kHz and 26.9 to 36.8 dB at 100 kHz over the three corners at 1.8, 3.3 and 5.5 V (extracted, `doc/datasheet.rst` has each point). Before its first release VREF peaks at 2.61 V on the 10 us ramp to 5.5 V at ss_cold, and at 1.34 V at most on the 300 us ramps, against a goal of 1.5 V; RSTB is low meanwhile. On the brown-out testbench's 100 mV/us fall from 3.3 V, VREF moves by 0.69 % at most, at the start of the fall.

A part with code 20H stored does not hold its release while VDD lies between the rising threshold and about 1.74 V: each load switches the comparator's reference to the 20H tap before VREF has fallen by the code, so the release clears and the part loads again after every hold (brownout_reload, `signoff/pending`).

The drawn core has no DRC error in KLayout's deck or Magic's full rules and matches its schematic (117 devices, 9 ports), with an area of 38994 um2 and 1780 fF of wiring capacitance in the simulated netlist, of which about 320 fF is Magic's count of the MIM plates' own overlap. At 3.3 V and 27 C the typical part draws 23.0 uA, and the loaded code is 5 at every corner (target 1.219 V). Over 30 mismatch samples at tt the trimmed error over supply and temperature is 12.55 mV at mean plus 3 sigma against 24.2 mV (`make trimmed-mismatch` on revision 72eb338, schematic, before the core was drawn and before the compensation to VDD; recorded in `doc/error_budget.rst`). The five planted faults (the start-up diode drawn as an enhancement device, a trim branch with one string fewer, the collapse test wired to the hold restart only, the loader's wait one clock short, the R1 joint cut in the layout) are each caught by their row or by LVS. `signoff/pending` lists the parts not built yet, the one failed row (brownout_reload) and the two unmet goals (the VREF peak before release and the stretch rejection).

### CI time

Measured by `/usr/bin/time -v bash .ci/run` on a clean clone of revision 30389a3 with an empty HOME, on this 8-core machine with nothing else running: 15 min 26 s of wall time and 104.3 CPU minutes (user plus system) against the budget of 150. A testbench's CPU minutes below are the sum of its runs' durations in that run, each run one single-threaded process on one core, read from the run folders' file times; they add up to 105.1, a little more than the measured total because a duration also counts the time a run waits for a core.

| Configuration | Testbench | Runs | CPU minutes |
|---|---|---|---|
| nitstay | trim | 90 | 22.6 |
| nitstay | por | 90 | 15.3 |
| nitstay | powerup | 19 | 13.9 |
| nitstay | brownout | 3 | 11.2 |
| nitstay | release | 6 | 8.8 |
| nitstay | trimmed | 3 | 8.5 |
| nitstay | psrr | 12 | 3.9 |
| nitstay | loop | 9 | 3.2 |
| nitstay | startup, offset, line | 18 | 5.1 |
| nitstay | flow | 1 | 1.7 |
| nitstay | collapse | 3 | 1.4 |
| nitstay | model | 3 | 1.2 |
| nitstay | faults (start-up diode, trim branch, collapse latch, loader wait) | 13 | 4.2 |
| nitstay | logic | 1 | under 0.1 |
| nitstay | noise (`make noise`) | 3 | 1.2 |
| core | loop | 9 | 2.9 |
| core | DRC, LVS, extraction, layout fault | | under 1 |

## Getting started

On a machine with the tools below, these two commands run the whole circuit at the typical corner (VDD ramped in 10 us to 3.3 V, loader under Icarus inside ngspice) and print VREF (`vref_v`), the supply at which RSTB rose (`release_v`) and the loaded code (`code`), and run the tests:

```
make powerup
python3 -m pip install pytest && make test
```

`make signoff` runs the whole sign-off (about 20 minutes on 8 cores). `.ci/run` is what continuous integration runs: it installs pytest and matplotlib, builds from source (the logic, the drawn core and its extraction), runs `make test` and then `signoff run` on both configurations in `signoff/`, `core.toml` and `nitstay.toml`. `make noise` runs the noise testbench, which no row judges, at every corner, and CI runs it after the sign-off. Longer records are make targets outside CI: `make trimmed-full` (the trimmed testbench at nine temperatures), `make trimmed-mismatch` (30 mismatch samples of the trimmed error), `make crossed` (each block's short testbenches at the crossed corners of `corners/crossed.toml`) and `make model-sweep` (the trimmed error of the real-number model over supply, temperature and all 64 codes). `make plots` redraws the datasheet's curves from the last sign-off run.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every testbench |
| Icarus Verilog 13 | the loader, in its tests and inside ngspice |
| Python 3 with pytest and matplotlib | trim search, threshold extraction, command testbenches, tests, curves |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, the PNP cell, DRC decks |
| KLayout's Python module, as `$PYTHON_EXE` | drawing the core and its picture |
| Magic and netgen | extraction and LVS, run by signoff |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the loader from RTL to a routed layout, its DRC and timing |
| signoff | the project's sign-off; required |

signoff judges the project against the locked limits in `signoff/nitstay.limits.toml` (the whole circuit, kind models) and `signoff/core.limits.toml` (the drawn core alone, kind analog). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN` at best.

## Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/error_budget.rst`: how the VREF error divides among its sources, planned and simulated.
- `doc/design_review.rst`: the review of the plan, with the run that covers each case.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
