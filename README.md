# nitstay

nitstay is a 1.21 V bandgap reference IP on SKY130 for microcontrollers that run directly from a 1.8 to 5.5 V supply over -40 to 125 C. A Kuijk core of substrate PNPs at 1:8 is regulated by a two-stage Miller amplifier whose PMOS output drives VREF. A wide-range start-up forms the core from 1.55 V, a power-on-reset comparator holds RSTB low until the supply and the core are up, and a 6-bit trim ladder across the core's PTAT resistor takes a two's complement code that a small SystemVerilog loader copies from the non-volatile memory after reset. The main figure is VREF within 2 % of 1.21 V after one trim at 27 C and 3.3 V.

This is the first cut: every block is transistors, simulated as schematics with estimated wire loads. The core is not drawn yet.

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

| Cell | File | Ports |
|---|---|---|
| bgr_core | cells/bgr_core.spice | VREF VSS INA INB EMIT |
| bgr_amp | cells/bgr_amp.spice | VDD VSS INP INN VPB VREF THIRD FLOOR |
| startup | cells/startup.spice | VDD VSS VPB FORMED THIRD |
| core | cells/core.spice | VDD VSS VREF VCORE VPB INA INB EMIT REG |
| por | cells/por.spice | VDD VSS VDDL VREF VPB REG RSTB SEL2 SEL3 SEL4 SEL5 RELEASE |
| trim | cells/trim.spice | VDD VSS VDDL TRIM0 to TRIM5 INB EMIT SEL2 SEL3 SEL4 SEL5 RELEASE |
| nitstay | cells/nitstay.spice | VDD VSS VDDL VREF RSTB TRIM0 to TRIM5 |
| trim_loader | rtl/trim_loader.sv | clk rst_n nvm_data[5:0] nvm_read trim[5:0] |

The core cell brings the amplifier output (VREF) and the top of its resistors (VCORE) out separately; the top level joins them, and the loop testbench breaks the loop there. THIRD is the start-up divider's VDD/3 node, which also biases the amplifier's second NMOS cascode, and FLOOR is the top of a replica of the amplifier's output stack. RELEASE is the reset's release in the VDD domain, and SEL2 to SEL5 are the level-shifted upper trim bits.

## Power-on reset

RSTB rises when all of these hold:

- the comparator reads VDD above its rising threshold (1.68 V nominal), against a tap of a 20 Mohm string on VREF;
- REG is high: the core carries current, it has formed (INB - EMIT above n VT ln 2), the loop balances (INB - INA above about -23 mV) and the amplifier's first stage has swing left (VPB at least n VT ln 8 above a replica of its output stack);
- a hold of 10 to 20 us has run out since the last of REG low, VDDL absent (below about 0.8 V) and VDD slewing faster than about 30 mV/us.

The comparator only gates the release before the first rise, so slow ramps see the thresholds themselves. Once released, RSTB falls when the comparator reads VDD below its falling threshold (1.58 V nominal), when VDDL is lost, or when the core loses the comparator's tail current, and every such fall starts a full hold. The trim block holds its switches at code 00H from the VDD side while RELEASE is low, so the core sees 00H whatever the order of the supplies, and the loader sees a reset whenever VDDL arrives after VDD. The comparator's reference tap follows TRIM[5:2], rounded to the nearest group of eight codes, so that a loaded code moves the falling threshold by about 1 % at 27 C at most; the end taps are placed for the spread of the trim's effect over temperature.

## Results

Every figure below comes from the schematic (no layout is extracted yet), with the bench named in the table, and is the worst over the corners tt, ss_cold and ff_hot. Mismatch rows are judged over 30 fixed-seed samples.

| Row | Limit | Worst figure | Where | Bench | View | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 2 % | 0.87 % | tt, 300 us ramp to 5.5 V | powerup | schematic | met |
| function | at most 2 % | 0.87 % | tt, 300 us ramp to 5.5 V | powerup | schematic | met |
| vref_trimmed | at most 2 % | 0.92 % | ss_cold | trimmed | schematic | met |
| drift (stretch) | at most 40 ppm/C | 30 ppm/C | tt, 3.3 V | trimmed | schematic | met |
| startup_settling | at most 1 % | 0.58 % | ss_cold, 300 us ramp to 5.5 V | powerup | schematic | met |
| release_after_core | at most 1 % | 7.8 % | ss_cold, 10 us ramp to 5.5 V | powerup | schematic | unmet |
| startup_off | at most 5 nA | 0.04 nA | ff_hot, 5.5 V | powerup | schematic | met |
| startup_zero_state | at most 30 us | 6.5 us | ss_cold, 5.5 V | startup | schematic | met |
| startup_offset (own row) | at most 30 us | 4.6 us | ss_cold, 1.8 V, 2.3 mV offset | offset | schematic | met |
| supply_current | at most 40 uA | 20.7 uA | tt, 3.3 V | powerup | schematic | met |
| line_regulation | at most 6 mV | 1.7 mV | ff_hot | line | schematic | met |
| regulation_1v55 | at most 6 mV | 0.51 mV | ss_cold | line | schematic | met |
| phase_margin | at least 50 deg | 72.6 deg | ff_hot, 5.5 V | loop | schematic | met |
| psrr (stretch) | at least 35 dB | 8.8 dB | ss_cold | psrr | schematic | unmet |
| vref_untrimmed | 1.1616 to 1.2584 V | 1.1839 to 1.2287 V | ff_hot and tt, 3 sigma | trim | schematic | met |
| trim_step_min | at least 0.17 % | 0.194 % | ff_hot, 3 sigma | trim | schematic | met |
| trim_step_max | at most 0.30 % | 0.286 % | ss_cold, 3 sigma | trim | schematic | met |
| trim_range_up | at least 5 % | 7.26 % | ss_cold, 3 sigma | trim | schematic | met |
| trim_range_down | at least 5 % | 7.57 % | ss_cold, 3 sigma | trim | schematic | met |
| por_rising | 1.55 to 1.78 V | 1.611 to 1.726 V | ff_hot and ss_cold, 3 sigma | por | schematic | met |
| por_hysteresis | 30 to 120 mV | 159 mV | ss_cold, 3 sigma | por | schematic | unmet |
| model_agreement | at most 4 mV | | | model | | not built |
| logic_bench, logic_reset | 0 | | | logic | | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | | | flow | | not built |

The figures are from one run of `.ci/run`, that is `signoff run signoff/nitstay.toml`, on a clean clone of this revision; the stretch rows psrr and drift are printed by the same run and gate nothing. With a 3 sigma row, the figure is the worst of mean minus and mean plus 3 sigma. At 3.3 V and 27 C the typical part draws 20.7 uA, the loop crosses over at 0.25 MHz, and the loaded code is 5 at every corner (target 1.219 V).

Rows not met yet, and everything not built yet, are listed in `signoff/pending` with their reasons.

## Getting started

On a machine with the tools below, these two commands run the whole circuit at the typical corner (VDD ramped in 10 us to 3.3 V, loader under Icarus inside ngspice) and print VREF (`vref_v`), the supply at which RSTB rose (`release_v`) and the loaded code (`code`), and run the tests:

```
make powerup
python3 -m pip install pytest && make test
```

`make signoff` runs the whole sign-off, 36 minutes on 8 cores. `.ci/run` is what continuous integration runs: it installs pytest, builds from source, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every testbench |
| Icarus Verilog 13 | the loader, in its tests and inside ngspice |
| Python 3 with pytest | trim search, threshold extraction, command testbenches, tests |
| SKY130 (sky130A) under `$PDK_ROOT` | device models |
| signoff | the project's sign-off; required |

signoff judges the project against the locked limits in `signoff/nitstay.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN` at best.

## Documents

- `doc/error_budget.rst`: how the VREF error divides among its sources, planned and simulated.
- `doc/design_review.rst`: the review of the plan, with the run that covers each case.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
