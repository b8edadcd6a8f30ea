# nitstay

nitstay is a 1.21 V bandgap reference IP on SKY130 for microcontrollers that run directly from a 1.8 to 5.5 V supply over -40 to 125 C. A Kuijk core of substrate PNPs at 1:8 is regulated by a two-stage Miller amplifier whose PMOS output drives VREF. A wide-range start-up forms the core from 1.55 V, a power-on-reset comparator holds RSTB low until the supply and the core are up, and a 6-bit trim ladder across the core's PTAT resistor takes a two's complement code that a small SystemVerilog loader copies from the non-volatile memory after reset. The main figure is VREF within 2 % of 1.21 V after one trim at 27 C and 3.3 V.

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
- REG is high: the core carries current, it has formed (INB - EMIT above n VT ln 2), the loop balances (INB - INA above about -23 mV) and the amplifier's first stage has swing left (VPB at least n VT ln 2 above a replica of its output stack);
- a hold of 10 to 20 us has run out since the last of REG low, VDDL absent (below about 0.8 V) and VDD slewing faster than about 30 mV/us.

The comparator only gates the release before the first rise, so slow ramps see the thresholds themselves. Once released, RSTB falls when the comparator reads VDD below its falling threshold (1.58 V nominal), when VDDL is lost, or when the core loses the comparator's tail current, and every such fall starts a full hold. The trim block holds its switches at code 00H from the VDD side while RELEASE is low, so the core sees 00H whatever the order of the supplies, and the loader sees a reset whenever VDDL arrives after VDD. The comparator's reference tap follows TRIM[5:2], rounded to the nearest group of eight codes, so that a loaded code moves the falling threshold by about 1 % at 27 C at most; the end taps are placed for the spread of the trim's effect over temperature.

## Trim

The ladder puts six switched branches of one 201 kohm unit (weights 1 to 32, TRIM5 inverted so that code 00H is mid-range) in parallel with the core's R1, and so trims the PTAT term. Each switch is a native NMOS at the EMIT end, 1 um long with 2 um of width per unit of weight, and each has a dummy of its own size on EMIT whose gate moves in antiphase from a matched slow buffer, so that a loaded code moves VREF without a charge kick: a step from code 10H to 30H in one tt mismatch sample peaks at 1.257 V and dips to 1.154 V on its way from 1.250 V to about 1.158 V (schematic, a one-off run of that step). The level shifters take TRIM[5:0] from VDDL to VDD only while RELEASE is high.

## Layout

`layout/core.py` draws the core cell with klayout.db, and `make layout` writes it to `build/layout/core.gds`. Its three blocks stand side by side under one channel of met2 tracks that carries the cell's ports: the bandgap core on the left, the amplifier in the middle and the start-up with the regulation detector on the right. Inside each block the devices stand in rows with a channel of met2 tracks above each row, met1 stubs down to the terminals and met3 lanes between channels. The wiring is explicit, with no router.

| Block | Arrangement | Reason |
|---|---|---|
| bgr_core, PNPs | 5 by 5 array of the kit's W3p40L3p40 cells at 7.08 um pitch: Q1 in the centre, the eight Q2 units around it, 16 dummies in the outer ring with every terminal on VSS | Q1 and Q2 share one centroid, and every active unit sees the same neighbours. The kit's cells do not abut: at 6.7 um their collector taps stand 0.26 um apart against 0.27 um. |
| bgr_core, resistors | one row of 34 stripes, 2.85 by 15 um at 3.23 um pitch: a dummy, RA and RB alternating, the two R1 units, RB and RA alternating, a dummy | Interdigitated against gradients, with identical heads and contacts on every stripe so that the head resistance cancels in the ratios. The centroids of RA and RB fall 0.57 pitch either side of the centre, that of R1 on it. |
| bgr_amp, input pair | each device as two W = 20 um halves in one row, A B, tap, B A | Common centroid. One diffusion of four halves would leave n diffusion more than 15 um from a p tap. |
| bgr_amp, folded cascode | tops and their cascodes A B B A; the loads and the replica as a 2 by 3 common centroid facing across a channel; degeneration resistors interleaved about one centre | Matched currents into the fold and the output stack. |
| detector | each 1:2 native pair as the unit between the halves of the doubled device | A gradient along the row moves both sides alike. |

Magic extracts the layout with capacitance only, and `make extracted` joins the series resistor stripes and the parallel transistor fingers of its netlist into one instance each (`nitstay/merge.py`), as the schematic lists them, because every kit device costs time at each step of a transient: with the 32 resistor units of the bandgap core as separate instances, a trim testbench run took 59 s against 34 s. Couplings under 1 fF are moved to ground on both of their nets, which keeps each net's total and took 8 % off a trim testbench run. The joined netlist, `build/layout/core.spice`, is what every testbench simulates in place of the core's schematic (`signoff/nitstay.toml`), and what `signoff/core.toml` holds to the drawn core's own row. A planted fault (`tests/cases/fault_layout_r1_joint.patch`) cuts the bridge between the two R1 stripes, and LVS must refuse it.

| Figure | Value |
|---|---|
| Core area (bounding box, `core.area_um2`) | 38698 um2 (269.5 by 143.6 um) |
| Wiring capacitance of the joined netlist (`core.wiring_fF`) | 1498 fF, against 1469 fF in Magic's netlist (a coupling moved to ground counts on both nets) |
| Devices after joining | 116, as in the schematic |

![The drawn core](doc/core_layout.png)

The picture is made by `make picture` (`layout/picture.py`) from the built layout, with wells, diffusion, poly, resistors, the metals and the MIM layer shown.

## Trim loader flow

`flow/config.mk` takes the loader (`rtl/trim_loader.sv`, read by Yosys's slang frontend) through the stock OpenROAD flow scripts on sky130hd, into a die of 50 by 50 um with a core of 39.6 by 38.1 um. The flow repairs and reports timing at two corners in one session, slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), with a hold margin of 0.1 ns, and `flow/constraint.sdc` derates every cell and net delay by 5 % early and late at both. The ports are constrained for their neighbours, with inputs driven by a sky130_fd_sc_hd__buf_2 and 20 fF on each output:

| Port | Constraint | Reason |
|---|---|---|
| clk | 1 MHz, 1 ns setup and 0.1 ns hold uncertainty | |
| nvm_read | output delay 900 ns max, 0 min | the strobe reaches the memory within 100 ns of the clock edge |
| nvm_data[5:0] | input delay 600 ns max, 0 min | the memory answers 500 ns after the strobe, and the code is latched on the next edge |
| trim[5:0] | output delay 500 ns max, 0 min | the level shifters take the code without a clock, and half a period is left for the wiring |
| rst_n | at most 1000 ns to any register, no removal check | asynchronous to clk, and every register but the synchroniser stays idle until the synchroniser's second stage rises |

The flow testbench (`python3 -m nitstay.flow`) runs the flow and its KLayout DRC in a folder of its own under the run's, then reads the final reports. It counts the markers of the KLayout DRC, the detailed router's violations and the antenna checker's violated nets, and checks the last two against the counts in the route log, because a clean run leaves those reports empty. The worst slack at each corner comes from `flow/corner_slack.tcl`, which the flow runs in its final timing session on the extracted parasitics, and a final SDC without the 5 % derates fails the testbench.

In one run of `signoff sim signoff/nitstay.toml flow --corner tt` on revision 8981e38 (routed layout, OpenRCX parasitics), the loader has 57 standard cells (14 flip-flops, 20 logic gates, 3 clock buffers and 20 buffers that the flow put at the ports and for hold) besides 16 taps and 120 fillers. It has no DRC, routing or antenna violation. The worst setup slack is 96.88 ns at the slow corner, on the memory strobe's 100 ns budget, and the worst hold slack 0.11 ns at the fast corner, between the synchroniser's stages. The run took 2 min 59 s of wall time and 3.0 CPU minutes on the shared 8-core machine.

## Real-number model

`rtl/nitstay_model.sv` models the IP with real numbers, for records too long for the transistors. VREF follows the core's equation, with T in kelvin and x = T / 300.15 K:

```
VREF    = VEB + (RA / R1(code)) n VT ln 8 + line_gain (VDD - supply_reference)
VEB     = vg0 (1 - x) + veb_27 x - (eta - 1) VT ln x + emission VT ln (I / I00)
n       = ptat_n + ptat_n_tc1 (T - 300.15) + ptat_n_tc2 (T - 300.15)^2 + ptat_n_current (I / I00 - 1)
R1(code) = R1 in parallel with the branches that the code turns on, the branch of weight w being 16 / w units
```

I / I00 is the branch current against that of code 00H at the same temperature. The pair's n rises with temperature and current as Q1 nears its knee current. res_xhigh_po loses its temperature coefficient in ngspice, so resistor_tc is 0 for agreement with the transistors. The kit's body value, -1.47e-3 per K, would raise the current by 17 % and VREF by 5.7 mV at 125 C, and lower VREF by 2.0 mV at -40 C (model, code 00H, 3.3 V), and the model carries it as a stated term.

RSTB rises when the core has formed (form_us after VDD reaches 1.55 V), VDDL is above 0.8 V, the hold (hold_us) has run out since the last of a VDD rise faster than 30 mV/us, REG low and VDDL absent, and VDD is above VREF(00H) tap_0 / sense_rising. It falls when VDD drops below VREF(code) tap(code) / sense_falling, with the tap picked by (code + 4) >> 3, or when VDDL or the core is lost. The core sees code 00H until the release. The divider shares come from the resistor lengths in `cells/por.spice` by the kit's equations, which puts the thresholds at 1.672 V rising and 1.583 V falling for VREF at 1.2054 V. startup_us is the time from VDD crossing 1.8 V to the release, plus 19 periods of the 1 MHz clock: two for the loader's synchroniser, sixteen counted and up to one for the phase of the first edge.

| Port | Type | Meaning |
|---|---|---|
| vdd | input real | supply, V |
| vddl | input real | logic supply, V |
| temp | input real | temperature, C |
| trim | input logic [5:0] | code from the loader, two's complement |
| vref | output real | V, 0 until the core has formed |
| rstb | output logic | active-low reset in the 1.8 V domain, 1 when released |
| startup_us | output real | start-up delay from VDD crossing 1.8 V to the code latched |

The parameters are real module parameters whose defaults are the model testbench's fit at tt.

### Model testbench

The testbench `model` (`nitstay/model.py`) takes the model's parameters from block runs at each corner and compares the model with the transistors:

1. A PNP block: Q1's unit and Q2's eight units at three PTAT currents (0.8, 1 and 1.25 times 3 uA at 27 C) at -40, 27 and 125 C, by operating points. It gives vg0, eta, emission and the pair's n against temperature and current.
2. The core and the trim block wired as in the trim testbench, at the corner's supply and temperature, one code every 6 us after the release (gear, reltol 1e-4, steps of at most 0.25 us). Code 20H gives RA / R1 and code 00H the unit. INA at code 00H places the core's current against the block's, which gives veb_27 and RA. Code 00H at the supply farthest from the corner's gives the line term, and the rise of REG on the 10 us power-up ramp gives form_us.
3. The same circuit at the other two of -40, 27 and 125 C, at two supplies.

The model then runs under Icarus (`benches/model/points.sv`) at every point. Of these, 24 were not used by the fit: each branch alone (codes 30H, 28H, 24H, 22H and 21H), codes 3FH and 1FH, and codes 00H, 1FH and 20H at the other supplies and temperatures. vref_err_mv is the largest difference over them. The model takes the branch weights from the ladder's design and only the unit from code 00H, so a branch of the wrong weight shows as a difference: the planted fault `tests/cases/fault_trim_branch.patch`, the weight-8 branch with one of its two strings, reads 14.6 mV at tt (weight_8 = 3.99). The testbench also prints each parameter and each branch weight as measured (weight_1 to weight_16, in 32nds of the weight-32 branch), and writes every point to comparison.txt in its run folder.

| Corner | vref_err_mv | Worst point | CPU seconds |
|---|---|---|---|
| tt | 1.68 | 5.5 V, 125 C, code 1FH | 42 to 47 |
| ss_cold | 1.58 | 5.5 V, 125 C, code 1FH | 44 to 46 |
| ff_hot | 1.51 | 5.5 V, 125 C, code 1FH | 42 to 43 |

The figures come from `signoff sim signoff/nitstay.toml model` at each corner on revision 25bf0ad (extracted core, schematic reset and trim), the CPU time as user plus system from `/usr/bin/time` over two runs at each corner, two runs at a time. The worst point lies at the highest supply and temperature with code 1FH, where INB - INA grows with the code (0.11 mV at code 00H and 0.22 mV at code 1FH in the ff_hot fit run) and the line term, taken at code 00H, falls short.

`make model-sweep` runs the model alone with its defaults over 1.8 to 5.5 V, -40 to 125 C and all 64 codes, and writes `build/model_sweep.txt`. One run on revision 25bf0ad picked code 5 as nearest the 1.219 V trim target at 27 C and 3.3 V, with a trimmed error of 0.875 % (10.59 mV) and 31.2 ppm/C of drift at 3.3 V. With the kit's resistor coefficient the same code gives 0.908 % and 21.9 ppm/C (model figures).

## Results

Every figure below comes from the schematic (no layout is extracted yet) and is the worst over the corners tt, ss_cold and ff_hot, from one run of `.ci/run` on a clean clone of revision 0ed0059 (later revisions change only documents). Mismatch rows are judged over 30 fixed-seed samples, and their figure is the worse of mean minus and mean plus 3 sigma. Rows marked own are the project's, in `signoff/nitstay.toml`; the others are locked in `signoff/nitstay.limits.toml`. The stretch rows gate nothing.

| Row | Limit | Worst figure | Where | Testbench | Status |
|---|---|---|---|---|---|
| function_tt | at most 2 % | 0.864 % | tt, 300 us ramp to 5.5 V | powerup | met |
| function | at most 2 % | 0.864 % | tt, 300 us ramp to 5.5 V | powerup | met |
| vref_trimmed | at most 2 % | 0.907 % | ss_cold | trimmed | met |
| drift (stretch) | at most 40 ppm/C | 27.5 ppm/C | tt, 3.3 V | trimmed | met |
| startup_settling | at most 1 % | 0.798 % | ss_cold, 300 us ramp to 5.5 V | powerup | met |
| release_after_core | at most 1 % | 0.308 % | ss_cold, 300 us ramp to 1.8 V | powerup | met |
| startup_off | at most 5 nA | 0.038 nA | ff_hot, 5.5 V | powerup | met |
| startup_zero_state | at most 30 us | 8.10 us | ss_cold, 1.55 V | startup | met |
| startup_offset (own) | at most 30 us | 6.82 us | ss_cold, 1.8 V, 2.3 mV offset | offset | met |
| supply_current | at most 40 uA | 21.6 uA | tt, 3.3 V | powerup | met |
| line_regulation | at most 6 mV | 1.44 mV | ff_hot | line | met |
| regulation_1v55 | at most 6 mV | 0.51 mV | ss_cold | line | met |
| phase_margin | at least 50 deg | 71.3 deg | ff_hot, 5.5 V | loop | met |
| psrr (stretch) | at least 35 dB | 7.79 dB | ss_cold | psrr | unmet |
| vref_untrimmed | 1.1616 to 1.2584 V | 1.185 to 1.226 V | ff_hot and ss_cold, 3 sigma | trim | met |
| trim_step_min | at least 0.17 % | 0.207 % | ff_hot, 3 sigma | trim | met |
| trim_step_max | at most 0.30 % | 0.274 % | tt, 3 sigma | trim | met |
| trim_range_up | at least 5 % | 7.30 % | ss_cold, 3 sigma | trim | met |
| trim_range_down | at least 5 % | 7.60 % | ss_cold, 3 sigma | trim | met |
| por_rising | 1.55 to 1.78 V | 1.617 to 1.721 V | ff_hot and ss_cold, 3 sigma | por | met |
| por_hysteresis | 30 to 120 mV | 92.8 to 103.8 mV | ff_hot and ss_cold, 3 sigma | por | met |
| brownout_hysteresis_1f (own) | 30 to 120 mV | 42.8 to 119.0 mV | ff_hot and ss_cold | brownout | met |
| brownout_hysteresis_20 (own) | 30 to 120 mV | 46.3 to 111.6 mV | ss_cold and ff_hot | brownout | met |
| brownout_release (own) | at most 1 % | 0.178 % | ss_cold | brownout | met |
| brownout_reload (own) | 0 | 0 | every corner | brownout | met |
| supply_order_reset (own) | at most 0.2 V | 0.053 V | ss_cold | brownout | met |
| model_agreement | at most 4 mV | 1.68 mV | tt, 5.5 V, 125 C, code 1FH | model | met |
| logic_bench, logic_reset | 0 | | | logic | not built |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | 0, 96.88 ns, 0.11 ns | slow (setup), fast (hold) | flow | met in one flow run on revision 8981e38 (Trim loader flow) |

At 3.3 V and 27 C the typical part draws 21.6 uA, the loop crosses over near 0.25 MHz, and the loaded code is 5 at every corner (target 1.219 V). Over 30 mismatch samples at tt the trimmed error over supply and temperature is 12.55 mV at mean plus 3 sigma against 24.2 mV (`make trimmed-mismatch` on revision 72eb338, schematic; recorded in `doc/error_budget.rst`). The model_agreement figure comes from the model testbench's own runs (Real-number model), not from the clean-clone run. Rows not met yet, and everything not built yet, are listed in `signoff/pending` with their reasons.

### CI time

Measured by `/usr/bin/time -v bash .ci/run` on a clean clone of revision 0ed0059 with an empty HOME, on this 8-core machine with nothing else running: 20 min 53 s of wall time and 134.1 CPU minutes (user plus system) against the 150-minute budget. The same measurement gave 131.6 CPU minutes (19 min 52 s) on revision bc95dd4 and 142.8 (22 min 48 s) on revision 59c1645, which differ from 0ed0059 only by device bypass in the trim testbench and by documents. A testbench's CPU minutes below are the sum of its runs' durations, each run one single-threaded ngspice on one core; they add up to 143.5, a little over the measured total because a duration also counts the time a run waits for a core.

| Testbench | Runs | CPU minutes |
|---|---|---|
| trim | 90 | 61.0 |
| por | 90 | 28.6 |
| powerup | 13 | 16.9 |
| brownout | 3 | 12.6 |
| trimmed | 3 | 9.5 |
| loop | 9 | 7.6 |
| line, psrr, startup, offset | 15 | 5.7 |
| faults (startup_zero_state with the planted diode) | 6 | 1.5 |

The model testbench came later and is not in these totals: about 45 CPU seconds at each corner, and as much again for its planted fault, 4.5 CPU minutes in all.

## Getting started

On a machine with the tools below, these two commands run the whole circuit at the typical corner (VDD ramped in 10 us to 3.3 V, loader under Icarus inside ngspice) and print VREF (`vref_v`), the supply at which RSTB rose (`release_v`) and the loaded code (`code`), and run the tests:

```
make powerup
python3 -m pip install pytest && make test
```

`make signoff` runs the whole sign-off (about 20 minutes on 8 cores). `.ci/run` is what continuous integration runs: it installs pytest, builds from source, runs `make test` and then `signoff run` on every configuration in `signoff/`. Three longer records are make targets outside CI: `make trimmed-full` (the trimmed testbench at nine temperatures), `make trimmed-mismatch` (30 mismatch samples of the trimmed error) and `make crossed` (each block's short testbenches at the crossed corners of `corners/crossed.toml`).

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every testbench |
| Icarus Verilog 13 | the loader, in its tests and inside ngspice |
| Python 3 with pytest | trim search, threshold extraction, command testbenches, tests |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, the PNP cell, DRC decks |
| KLayout's Python module, as `$PYTHON_EXE` | drawing the core and its picture |
| Magic and netgen | extraction and LVS, run by signoff |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the loader from RTL to a routed layout, its DRC and timing |
| signoff | the project's sign-off; required |

signoff judges the project against the locked limits in `signoff/nitstay.limits.toml` (the whole circuit, kind models) and `signoff/core.limits.toml` (the drawn core alone, kind analog). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN` at best.

## Documents

- `doc/error_budget.rst`: how the VREF error divides among its sources, planned and simulated.
- `doc/design_review.rst`: the review of the plan, with the run that covers each case.
- `doc/design_notes.rst`: each design failure met so far, with its cause and fix.
