Design notes
============

Each entry is a failure met while the first cut was simulated, with its cause
and the fix that is now in the netlist or testbench.

Folded cascode collapse
-----------------------

VREF stuck at 1.47 V at power-up (tt, 3.3 V). The top current sources carried
less than the whole tail, so with the pair driven to one side the fold node
fell onto the tail and the cascode turned off. The top sources now carry 2.5
unit copies against a 2-unit tail.

Regulation detector without headroom
------------------------------------

At 1.55 and 1.8 V, slow and cold, FORMED never rose and the start-up held VPB
down, so VREF sat at the supply. The detector pairs had PMOS diode loads, which
need 1.15 V of source-gate voltage and left the native pair in triode while
the start-up overdrove the tail. The loads are now current sources copied from
VPB, which leave more than 0.5 V of drain room.

Miscopied detector currents
---------------------------

At 1.55 V, slow and cold, the loop settled with VREF at 0.62 V and REG high,
the dead state of the second review. The current-load threshold relied on a
W = 1 um PMOS copying a fifth of a W = 5 um one; in weak inversion the narrow
device carried 0.54 of the wide one's current instead of 0.2. Loads and tails
now use one geometry each and set their ratio by device count.

False operating points at power-up
----------------------------------

A transient started from an operating point at VDD = 0 V put the start-up
node NG at 77 kV, and an AC operating point at 5.5 V placed a resistor string
node at 7.4 V. The res_xhigh_po model accepts these solutions. Every transient
testbench now starts from 0 V with ``uic``, and the AC testbenches find their
operating point by a ramped transient (``optran``).

Output device too weak at 1.55 V
--------------------------------

At 1.55 V, slow and cold, VREF fell 109 mV because VPB had reached the floor
of the first stage and MPOUT still could not carry the core current. MPOUT
grew from W/L = 20 to 120 (L = 1 um), the unit copy followed it to
W = 15 um, L = 1 um, and the low-voltage cascode bias was cut to 0.03 V.

Impact ionisation on VPB
------------------------

Line regulation was 21 mV at ff_hot. The NMOS cascode under VPB saw about 4 V
of drain-source voltage, where impact ionisation sent 3 % of its current to the
substrate, so the amplifier offset grew with VDD. A native second cascode,
gated at VDD/3 from the start-up divider, now splits that voltage. Three later
attempts did not bring ff_hot below 6 mV; they are listed under line
regulation in the design review.

DC sweeps that do not converge
------------------------------

DC sweeps of the trim code and of temperature failed with singular matrices in
the resistor model and operating points near 1e273 V. The trim testbench now
steps the code in a transient, 5 us a code, and the trimmed testbench runs a
short power-up at each temperature.

A DC sweep of the code that starts from a transient's operating point (optran)
fared no better on the extracted core: Newton failed at every code, even with
the code unchanged, and each point fell back to a 30 us transient (80 s for six
codes at tt, against 32 s for the whole transient sweep). Source stepping
alone settled on INB = 5e15 V.

False release while the logic supply rises
------------------------------------------

With VDDL present at t = 0 and every node starting at 0 V, RSTB rose for a
moment before its output stage settled. The testbenches bring VDDL up over
2 us. The brown-out testbench also brings it up with VDD and after VDD.

Power-on reset
--------------

- A false RSTB pulse appeared at core start-up with REG low, because the hold
  timer's output node charged before its gate reference had risen. XMCLD now
  clears that node while REG is low.
- In one mismatch sample the release latch flipped to release during start-up
  with no physical cause, on a large trapezoidal step. The reset testbenches
  run Gear integration with ``reltol=1e-4``.
- The hysteresis read 108 mV at 1 mV/us against 101 mV static, because the
  mirror pole lags the ramp. The switched resistor was shortened and the
  rising threshold centred again.
- A W = 4, L = 2 mirror, tried to cut the lag, raised the rising-threshold sigma
  from 9.6 to 17 mV. The W = 5, L = 8 mirror stays, with a W = 40, L = 4 pair
  and a 1.41 um wide divider (sigma 10.7 mV).
- A source-degenerated mirror released at 1.46 V, because its diode side ran
  out of headroom.
- The reset block was first sized against a W = 5, L = 2 copy of MPOUT. When
  MPOUT changed, its copies were resized to the new unit (W = 15 um, L = 1 um).

Trim ladder
-----------

- At the default ``reltol=1e-3`` a DC solution left 0.05 mV of error between
  INB and EMIT, which read as 0.5 mV jumps between codes. The trim testbench
  runs at ``reltol=1e-4``, settles each code for 4.5 us, and samples it then.
- A mismatch seed given after the kit header has no effect, because the first
  ``seed`` option wins. Seeds come only from signoff.

Amplifier offset
----------------

VREF at code 00H spread by 43 mV sigma over mismatch, against a budget of
16 mV. The top sources of the folded cascode carried 2.5 times the pair
current in weak inversion, so their threshold mismatch reached the input
multiplied by that ratio, and the load added the same way at 1.5 times. The
pair grew to W = 40, L = 8 um, the tops were degenerated by 0.25 V of
res_xhigh_po, and the fold current fell to a third of the pair current. The
input offset went from 3.7 to about 0.6 mV sigma in a 12-sample mismatch run
of the core schematic alone, a design run that is not one of the committed
testbenches. The trim testbench, with the whole circuit, now gives VREF at
00H within 1.1839 to 1.2287 V at 3 sigma.

Degenerated tops starved by the start-up
----------------------------------------

With the tops degenerated, the loop stuck with VREF at the supply after
start-up at 1.8 V. The start-up drives VPB low, every copy of MPOUT then
carries many times its current, and the undegenerated tail took more than the
degenerated tops could give, so both folds collapsed. The tail is now copied
from the top bias through a replica of a top, so it stays at 1.5 tops
whatever the headroom.

Latched output with the pair at one side
----------------------------------------

At 5.5 V, with VPB held low for 20 us and released, VREF stayed at 5.45 V.
With the pair driven fully to one side the whole tail exceeded one top, and
the excess was drawn through the other side and its cascode, which conducted
backwards from VPB and held MPOUT on. Native clamps from VDD, gated at VDD/3,
now hold both fold nodes up and carry that excess instead.

False release below the core's headroom
---------------------------------------

On the 300 us ramp to 1.8 V, RSTB rose at 0.97 V (ff_hot) and 1.18 V (tt),
with VREF 6 to 11 % short of its settled value. REG was high as soon as the
PNP branches carried their ratio and INB - INA was above -23 mV, which a loop
saturated by a low supply still meets. Below about 1.3 V the comparator's
second stage read the supply as high, because its pull-up was a copy of MPOUT
and the starved first stage could not pull against it. The second stage now
pulls up with a PMOS on the first stage's output and down with a unit copy of
MPOUT. That moved the release to 1.26 V, still below the core's headroom,
because INB - INA moves by only 0.08 of the VREF error. REG now also requires
swing: VPB must stand n VT ln 8 (about 58 mV cold) above FLOOR, the top of a
replica of the amplifier's output stack that carries the fold current. The
worst release_after_core fell from 7.9 % to 0.24 %.

Swing margin at sf, -40 C
-------------------------

At the crossed corner sf, -40 C, 1.8 V the reset rose at 1.731 V and fell at
1.577 V, 154 mV of hysteresis against 120 mV. The comparator read high at
1.676 V, but REG waited for its swing input until 1.718 V: VPB stood only
34 mV above FLOOR at 1.68 V, with VREF already right (1.204 V), and the
detector with its n VT ln 8 ratio tripped at about 65 mV. A ratio of 4 moved the rise to 1.706 V
(128 mV); a ratio of 2 (tail twice the load, the floor side twice the VPB
side) moves it to 1.680 V (102 mV), set by the comparator again. At
ss_cold the worst release_after_core went from 0.247 % to 0.308 % (powerup
testbench, 300 us ramp to 1.8 V).

Swing detector pulled high by its own load
------------------------------------------

The swing detector's load was first a copy of VPB. While the start-up pulled
VPB down, that load turned on at once and the tail was still charging, so REG
went high for 0.7 us with VREF 16 % high at ss_cold. The load is now mirrored
from the detector's own bias.

Reset toggling in one mismatch sample
-------------------------------------

In sample 27 at ss_cold the reset testbench saw RSTB rise at 1.668 V, fall
6 us later while the supply was still rising, and toggle twice more. The
core's formed detector sat at its decision point after the core had formed.
Its output rested between 0.64 and 0.79 V instead of near VDD, so FORMED and
REG fell and rose as the supply moved. Each fall of FORMED enabled the
start-up pull-down again, VPB dropped from 0.65 to 0.46 V, VREF ran to the
supply for about 3 us, and the comparator correctly read the supply as low.
The detector's margin was about 0.47 of the PTAT drop, 20 mV at -40 C, against
the offset of a W = 2, L = 4 native pair. Its pair is now W = 4, L = 8 and its
threshold a third of the PTAT drop, and the 30 samples at ss_cold meet the
hysteresis row.

Latch flip in one time step
---------------------------

In sample 8 at tt the release latch flipped to released within one 30 ns
step at 1.24 V, with the hold running and no input changing. Its inner node
had no capacitance, so the truncation error did not see the flip. A 2 fF wire
load on that node removed it.

Slew detector blind after a fall
--------------------------------

A bare NMOS diode under the slew capacitor was pushed 0.5 V below ground when
VDD fell, and a following rise had to lift it about 1 V before the hold
restarted. A native clamp biased one VGS up now carries the capacitor current
on falls and holds the node at the diode's knee, so a 185 mV/us recovery is
seen within 0.2 V.

Slew threshold set by a constant copy current
---------------------------------------------

The VPB copy that sets the slew threshold was expected to be PTAT, but a
W = 1.5, L = 2 copy carries 118 to 130 nA at every corner at 1.8 V. A 20 mV/us
threshold left no room against the 18.3 mV/us of the 300 us ramp to 5.5 V, on
which the release must not wait for the end of the ramp. The threshold is now
28 to 37 mV/us.

Supply order
------------

With VDD at 0 V and VDDL ramped in 2 us, no PMOS of the output stage conducts
below about 1 V of VDDL, and RSTB followed VDDL to 0.56 V at tt and 0.87 V at
ff_hot. A 60 fF capacitor from VDDL lifts the output stage's input with VDDL,
so its pull-down holds RSTB near 30 mV.

Unsettled trim steps
--------------------

With 4 us a code, sampled 3.5 us after each change, the step figures spread
twice as wide over mismatch (sigma 0.022 % against 0.008 %), and both step
rows failed at 3 sigma. The loop crosses over near 0.25 MHz, so a step needs
about 6 us to settle to 0.01 %. The testbench went back to 5 us a code; the
settling still adds about 0.004 % sigma to the step figures, which a longer
code time would remove at the cost of CI time.

DC sweep of the trim code
-------------------------

To cut the cost of the trim testbench, the 64 codes were tried as one DC
sweep from a transient operating point (``optran``), with the code bits made
from a swept source. The steps alternated between 2.7 and 3.3 mV for some 30
codes after each large jump, because each point started from the last one and
carried a slowly decaying error, and one start latched VREF at the supply.
The trim testbench stays a transient. Its cost was cut instead by simulating
each series string of resistor units as one instance, which took a nominal
run at tt from 131 to 53 s.

False operating points at a wide truncation tolerance
-----------------------------------------------------

Every tolerance that made the trim testbench's code steps cheap (trtol from
15 to 300, or reltol 1e-3) landed some power-ups on false operating points of
the resistor model: VREF near -200 V or above the supply, and once at a
plausible 1.33 V. Breakpoints every 0.25 us and a 0.1 us maximum step did not
prevent it. The trim testbench keeps the default truncation tolerance and
costs about 40 s a run. With ``trtol=20`` the reset testbench also jumped to
VPB at -1.25 V in one ss_cold sample, and with ``reltol=1e-3`` VREF read
-9 V at tt.

False operating points in the trimmed testbench
-----------------------------------------------

Once the trim block passed the code only after the release, two of the 27
power-ups at tt settled at 4.28 and 5.88 V, so the trimmed error read 386 %.
The code now reaches the pins at 40 us, after the release, with trapezoidal
steps at ``reltol=1e-4``. A point that is implausible, or moves by 10 mV or more
in its averaging window, is run again with Gear at 0.1 us and then
trapezoidal at 0.2 us, and fails if all three do.

Clock breakpoints in the whole-circuit testbenches
--------------------------------------------------

The 1 MHz pulse clock forced about 28 steps a microsecond, because ngspice
restarts its step at a fraction of a nanosecond after every corner of a
pulse. That was over half the steps of the power-up testbench. The clock is
now a smooth source between the logic levels with edges of about 25 ns, which
the input bridge squares, and a power-up takes 2033 steps instead of 5552.

Time reversal under d_cosim
---------------------------

At ss_cold one brown-out run printed a time reversal of the Icarus shim: the
analog step was rejected after the logic had already advanced, by 0.08 ps.
The shim carries on, with the logic ahead by that step. The command
testbenches accept these lines only while the reversal is under 0.1 ns, far
below the 1 ns delays of the bridges, and fail on any larger one.

False solutions in the short testbenches
----------------------------------------

- After the resistor merge, the line testbench settled at VREF = -208 V at
  ss_cold: one large trapezoidal step during the start-up overshoot landed on
  a false solution of the resistor model. It runs Gear at ``reltol=1e-4``.
- With a coarser step, a zero-state start-up at ss_cold, 5.5 V ended at
  6.30 V and still printed a forming time. The zero-state testbenches run
  Gear at ``reltol=1e-4``, and a run whose final VREF lies outside 1.1 to
  1.3 V counts as never formed.
- A 200 ns ``optran`` step found VREF = 6.24 V in the psrr testbench at
  ff_hot, and the AC figures followed the ``optran`` step even where the
  operating point agreed to microvolts. The AC testbenches use a 10 ns step
  over 30 us, which reproduces a 100 us reference within 0.03 degrees and
  0.002 dB.

Cost of the swing replica
-------------------------

The replica's gate on the load node d1 cost about 2 degrees of phase margin
at tt, 3.3 V (75.1 to 73.0 degrees). The worst margin is 70.9 degrees at
ff_hot, 5.5 V. The forming time at tt, 1.55 V grew from 3.15 to 5.1 us
with the detector change; the device that causes it was not isolated.

Re-release while a cleared code settles
---------------------------------------

With code 20H loaded, RSTB fell at the falling threshold, the trim block
returned to 00H at once, and the reference tap dropped 7 % while VREF first
dipped and then took about 3 us to rise. The comparator read high again
within 0.1 us and, since the hold had long run out, RSTB rose again with
VREF 9 % low. The hold timer is now held empty while RSTB is released, so
every clearing of the release starts a full hold. Before the first release
the comparator still does not restart the hold, so the thresholds measured on
slow ramps do not grow.

Comparator held high by its own hysteresis
------------------------------------------

At ss_cold with code 20H, the comparator read high for a moment while the
cleared code settled, and the hysteresis switch, driven by the comparator,
latched it there. The hysteresis switch now follows the release latch.

Core collapse in a fast dip
---------------------------

With code 20H at tt, the core collapsed in the dip to 1.45 V (VREF 0.155 V,
INB and EMIT both at 0.16 V), but REG stayed high: without core current the
detectors hold their last state. The hold's own reference collapsed too, the
comparator's reference went with VREF, and RSTB rose at 1.536 V with VREF
85 % low. REG now has a fourth input, a copy of the core current into
30 Mohm, which falls when the core current stops and restarts the hold.
Pulling the formed detector low instead, the first attempt, made the loop
oscillate between 2 and 5.5 V after a zero-state start at 5.5 V, because it
held the start-up on longer. A W = 3 um copy into 10 Mohm, the second,
reached only 1.5 V at 5.5 V, ff_hot, where VPB sits 0.8 V under VDD and the
copy runs in weak inversion, so the gate's PMOS held REG low and RSTB never
rose. The copy is now W = 6 um into 30 Mohm.

Spike when a large code loads
-----------------------------

Loading code 20H at 1.73 V (tt) sent VREF to 1.344 V for about 0.6 us before
it settled 7.6 % low, and EMIT to -0.08 V. The comparator read the supply as
low, so the reset cleared and, after its hold, loaded the code again while
the supply stayed there. Charge dummies on the weight-32 switch alone cut the
spike to +2.4 % but latched VREF at 3.48 V after a carry in the ff_hot trim
testbench, dummies on every switch did the same from code -8, and a
persistence filter on the comparator's clearing path could not separate the
2.2 us spike from the 1.1 us that the supply dips read low.

The cause is the switches' channel charge. A run that steps code 10H to 30H
at tt with every node saved shows the weight-32 switch (then 192 by 3 um)
turning off in 20 ns and kicking EMIT from 0.66 V to -0.57 V and INB to
-0.39 V; EMIT is held only by the PNP array, whose emitters then cut off,
and VREF rose to 2.71 V before it fell to its new value in 2 us. Slowing the
buffer alone did not help, because its current still exceeded the core's.
The switches are now 1 um long at the same W/L (a tenth of the gate area),
each has a dummy of its own size on EMIT driven in antiphase, and both of
its gate buffers are slow (L = 4 um) and matched, so that the dummy cancels
the charge through the whole edge. The same step now peaks at 1.257 V with
EMIT between 0.58 and 0.69 V. The trim testbench ran its 90 runs at tt,
ss_cold and ff_hot without a repeat and without a latch.

Reset taps and temperature
--------------------------

A loaded code moves VREF by 0.19 % a code at ss_cold, 0.24 % at tt and
0.32 % at ff_hot, because the trim acts on the PTAT term. Taps fixed at the
27 C group centres left code 20H at ff_hot with its falling threshold below
1.45 V. The end taps are placed instead for the spread over the corners
(0.892 and 1.050 of the 00H ratio), which keeps the hysteresis with codes
1FH and 20H within 30 to 120 mV at all three corners with 0.3 to 0.6 % of
VREF to spare. The other taps round to the nearest group of eight codes,
which takes TRIM2 as a fourth select line.

Latch with a code at the release
--------------------------------

The trim testbench first applied code 20H on the pins from time zero, so the
code reached the switches at the instant of the release. In one tt mismatch
sample (of 90 runs) VREF then stayed at 2.86 V, and a repeat with Gear
integration gave the same state; that run was not analysed further. With
the dummied switches (see the spike above) the trim testbench again holds code 20H on the pins
from time zero, so that the release applies the largest step at every run,
and its 90 runs at tt, ss_cold and ff_hot gave no latch and no repeat.

Unsettled first trim code
-------------------------

Once the trim testbench applied its first code after the release, at 58 us,
that code (20H, 7.6 % below 00H) had 6.5 us to settle before it was sampled.
In one ss_cold sample the step from 20H to 21H then read 0.136 % against
0.216 % or more for every other step, because VREF was still falling, and
trim_step_min missed at 3 sigma (0.157 %). With the spike gone and the first
code held 8 us, trim_step_min reads 0.206 % at ff_hot and 0.212 % at
ss_cold (the worst of 30 samples at 3 sigma).

Trim testbench without the reset block
--------------------------------------

Half of each step of the trim testbench went to the reset block, whose
comparator, detectors and reference string the sweep does not use: they
only gate the code. The testbench now wires the core and the trim block by
hand and drives RELEASE from a source. At tt without mismatch, VREF of every
code moved by at most 0.04 mV against the whole top level at a tenth of the
tolerance (reltol 1e-5), less than the whole top level at the testbench's
own tolerance (0.05 mV). Parallel resistor strings of one weight are one
instance with ``m`` and ``mult``, which the kit's model uses to scale the
mismatch of their parallel sum. With the first code 7 us after the release
the sweep ends at 345 us, and a run costs 29 to 35 s with eight side by
side, against 77 s before. Device bypass takes a tenth off that and moved no
code by more than 0.01 mV at tt. Bit edges from 1 to 100 ns made no useful
difference: most steps go to the level shifters and the loop after each
edge.

Logic ahead of the analog solver
--------------------------------

Icarus under d_cosim reports a time reversal when ngspice rejects a step
that the logic had already passed. The brownout testbench's run with code
20H at ss_cold met one of 0.97 ns, and failed on the 0.1 ns that the
testbenches then allowed. The logic acts on the crossings of a 1 MHz clock
whose edges last about 25 ns, so a reversal shifts its actions by less than
that crossing is certain; the testbenches now allow 5 ns and still fail on
a larger one.

Reset cleared by slow trim edges
--------------------------------

In trials of the trim testbench on the whole top level at tt, with the code
bits driven through 1 kohm with 0.2 us edges instead of 20 ns, RSTB fell
0.1 us into some edges, where the bits stood near the middle of the logic
supply (at 240 and 320 us of one run, both edges of bit 2, whose shifter
also drives SEL2; other trials fell at 280 and 340 us). The likely path is the
level-shifted SEL lines, which select the reset comparator's reference tap
and can glitch while a shifter's input sits mid-rail, but no node of that
run was saved and the cause is not confirmed. The loader's outputs switch in
nanoseconds, and no run with fast edges showed it: the earlier whole-top
trim testbench (20 ns) and the brownout and powerup testbenches (the loader
itself) at every corner. Nothing is changed in the circuit
for it; the trim testbench now drives RELEASE itself, so it no longer
covers this path.

Kit PNP cells that do not abut
------------------------------

Placed edge to edge at their 6.7 um size, the W3p40L3p40 cells of the array
failed DRC: the collector taps of neighbours stood 0.26 um apart against
0.27 um (difftap.3), and their p implants failed psdm.1. The array is now
at 7.08 um pitch, with a 0.38 um gap that clears both rules without extra
implant shapes.

Implants of a stripe row
------------------------

Resistor stripes at a 0.38 um gap share one urpm region, but each stripe's
own psdm and npc left slots of 0.16 and 0.19 um that failed psdm.1 and
npc.2. Rows of stripes now get psdm and npc drawn once over the whole row.

Gate contact bar at the ends
----------------------------

For gate lengths of 1, 2 and 20 um the li bar over the gate contacts ended
0.075 um past the outer contacts, against 0.08 um (li.5). The bar now runs
0.1 um past the outer gate edges.

Latch-up distance in long devices
---------------------------------

The L = 20 um divider PMOS of the start-up, and the input pair drawn as one
diffusion of four halves, left diffusion more than 15 um from a tap of the
other kind (LU.2, LU.3). The divider devices have a second tap column of
their own body at the far end, and the input pair is drawn as A B, tap,
B A.

Extracted netlist too slow
--------------------------

Magic's netlist of the core lists every resistor stripe and transistor
finger as its own instance: 274 devices against 116 in the schematic. With
only the 32 units of the bandgap core's resistors split, one trim testbench
run at tt took 59 s against 34 s, which the CI budget cannot carry.
``make extracted`` now joins series stripes of one width into one instance
of the summed body length, with each joint's two heads added as length from
the kit model (0.066 um at 2.85 um width), and parallel fingers of one size
into one instance with ``m``, as the schematic lists them. The joined
netlist matches the schematic and keeps 1411 of Magic's 1469 fF; what is
left out is capacitance between the inner joints of one resistor and its
own ends. Even so, a trim run cost about a fifth more than on the
schematic, and the first whole sign-off on the extracted core took 142 CPU
minutes with some testbenches failing early, against a budget of 150.
Three changes won the time back: couplings under 1 fF go to ground on both
nets (8 % off a trim run at tt, whose largest step moved from 0.2729 to
0.2714 % of VREF), the whole-circuit decks
of the powerup and brown-out testbenches use device bypass (8 % and 15 %,
no figure moved by more than 0.02 mV), and the loop testbench's transient
operating point runs 20 us instead of 30 us (a third off, the margin 0.3
degrees lower at ss_cold).

Device names of the extracted core
----------------------------------

The first sign-off on the extracted core could not run the start-up offset
testbench, which shifts the threshold of the amplifier's input device
``xcore.xamp.xm1``, nor the powerup testbench, which reads the current of the
start-up's bypass device ``xstart.xmn1``: Magic numbers its devices. The
joined netlist now gives every device the hierarchical name of its schematic
twin, found by its kind and its nets, so that both views answer to the same
names.

False solution in the trim search
---------------------------------

On the extracted core at tt, the trim search of the powerup and trimmed
testbenches jumped from VREF = 1.205 V to 4.3 V, above the 3.3 V supply, at
28 us, and RSTB never rose. The schematic's search had not met it. Rerun on
the same netlist, the search was clean with gear integration or with a
0.2 us step limit, so the jump is a false solution of the resistor model on
a 1 us trapezoidal step, the trap already met in the reset and trim
testbenches. The search decks now use gear, with device bypass to win back
part of the time.

Brown-out hysteresis with code 1FH
----------------------------------

With the core extracted, the brown-out testbench at ss_cold gave 120.5 mV of
hysteresis with code 1FH loaded, against at most 120 mV (119.0 mV on the
schematic). At -40 C a code moves VREF less than the comparator's end tap
assumes, so code 1FH leaves the falling threshold low. The tap for codes 28
to 31 now sits at 0.23858 of VREF instead of 0.23810, which raises that
falling threshold by about 3 mV: the same testbench gives 117.3 mV.

The pair's n in the model
-------------------------

With the n of the 1:8 pair taken at the fit point alone, the model read up
to 4.7 mV low at 125 C in the model testbench at tt. The core's INB - EMIT
gave n = 1.0132 at 27 C and 1.0170 at 125 C, because Q1 nears its knee
current, the more so as it warms and as the code raises its current. The PNP
block now runs the pair at three currents at each temperature, and the
model's n follows temperature and current: the same testbench gives 1.68 mV.

Fast supply falls in the model testbench
----------------------------------------

The model testbench first stepped VDD from 5.5 to 1.8 V in 2 us. The core
collapsed, VREF fell to 0.06 V and took about 12 us to form again (tt,
extracted core, code 20H), so the sample read 0.75 V. Such a fall lies
outside the specification's ramps. The testbench now visits the supplies in
rising order.


Release repeated at ss, 125 C and 5.5 V
---------------------------------------

The trimmed testbench at ss_cold gave 1.131 % of trimmed error, from VREF
15 mV low at 5.5 V and 125 C. A longer run of that point showed RSTB
rising only at 65 us, 25 us after the code reached the pins, so the window
at 50 to 60 us had read VREF at code 00H. In that run the hold timer ran
out at about 33 and 49 us and emptied again each time without the release
latch setting, with a 5 mV bump on VREF as it did; the third hold released.
The cause was the hold restart withdrawing the latch's set (Release latch
withdrawn by the hold restart, below). The trimmed testbench puts the code on the pins at
80 us and averages VREF from 90 to 100 us, and it takes a point only if
RSTB stays high from the code to the end of the window.

Supply rejection of the Miller-compensated loop
-----------------------------------------------

VREF/VDD was 0.0039 at 1 kHz and rose 20 dB a decade to 0.39 at 100 kHz
(tt, extracted core), and on a ramp VREF carried the slope times 0.5 to
0.64 us. The Miller capacitor held VPB to VREF above the loop's dominant
pole, so MPOUT's gate-source voltage followed VDD and only the falling loop
gain fought it. The dominant capacitor now sits between VPB and VDD (7.2 pF
through 20 kohm, whose zero near 1.1 MHz returns the phase margin), and the
Miller capacitor is gone. The path run of the psrr testbench at tt, 3.3 V
(schematic) shows VPB following VDD to within 0.4 % up to 100 kHz. A first
trial without the series resistor had 42 degrees of phase margin at 7.2 pF.

Start-up cycling against the compensation capacitor
---------------------------------------------------

With the new compensation, the core took 41 us to form from its zero-current
state at 3.3 V, ss_cold (schematic). The bypass slammed VPB down on the
7.2 pF, VREF went to VDD before FORMED rose, and the loop then turned MPOUT
off. Because every amplifier current is a copy of MPOUT's, the amplifier lost
its bias, the start-up fired again, and the two took turns. A 500 kohm
resistor in the bypass now limits its current to a few microamps, and the
start-up testbench also runs at 2.5 and 3.3 V (startup_zero_state_mid). At
250 kohm the core formed within 13.8 us everywhere but VREF peaked at 3.35 V
on the 10 us ramp to 5.5 V, ss_cold, because VPB lagged the ramp.

False solution in the start-up testbench
----------------------------------------

One start-up run (tt, 5.5 V, schematic) formed at 25 us and then, in a quiet
stretch of 0.25 us steps, jumped to INB = -397 V with VREF at VDD. The
voltage-dependent body of res_xhigh_po admits such a solution. The start-up
and offset testbenches now take steps of at most 0.1 us, and the same run
forms in 3.7 us.

Unformed operating points in the AC testbenches
-----------------------------------------------

At 3.3 V, ss_cold, the 20 us transient that sets the AC operating point ended
with VREF at 0.65 V in the loop testbench and 1.01 V in the psrr testbench,
and the psrr testbench's window of 1.0 to 1.4 V accepted the second as a
regulating point (22.9 dB). A transient with a supply ramp failed at its
first point with a singular matrix. The bypass resistor above removed the
cause, and both testbenches now accept an operating point only between 1.1
and 1.3 V.

Stored word read as a number
----------------------------

A stored code given to the powerup testbench as the word 20 reached it as
20.0 and failed. Stored words now carry their h (20h, 1fh).

Wiring on VPB halved the rejection
----------------------------------

The drawn core with the new compensation gave 21.1 to 24.6 dB at 100 kHz
against 28.3 to 31.1 dB for the schematic, with VREF/VDD about twice the
schematic's from 1 kHz up. The rejection left by a capacitor to VDD is set
by VPB's capacitance to ground against the first stage's transconductance,
not by the size of that capacitor, and the wiring had added about 60 fF to
VPB's own (32.6 fF to VSS and 9.5 fF to VREF among it). A 200 fF capacitor
from the fold node f1 to ground now draws from the mirror's input the
current that VPB's capacitance needs, and the mirror returns it to VPB.
Trials with an ideal capacitor added to the extracted netlist gave, over the
three corners and supplies, 26.2 to 37.1 dB and 54.2 to 66.3 degrees at
200 fF, against 23.9 dB and 67.9 degrees without it at tt, 3.3 V; 300 fF
over-cancelled at 5.5 V and left 48.6 degrees at ff_hot.

Model fit before the core formed
--------------------------------

With the slower start-up of the bypass resistor, the core forms about 28 us
into the model testbench's runs at 1.8 V, ss_cold, and the fit read VREF at
24 us, 94 mV short, which put model_agreement at 196.7 mV. The run with
0.25 us steps caught VREF still moving, but the retry with 0.1 us steps
caught it moving by less than 0.5 mV in 0.5 us and passed it. The first step
of every schedule now lasts 45 us, and the same corner gives 1.45 mV.

Trim run on a false solution during the ramp
--------------------------------------------

One trim run (ss_cold, sample 22, extracted core) jumped to VREF = -9 V at
11 us on the supply ramp and ended at 2.90 V, and its repeat with gear
integration did the same. The repeat now also limits the step to 0.1 us, and
that run then reads 1.10 V at code 20H, the first of its sweep.

Code steps that ring
--------------------

The first clean-clone run with the fold capacitor missed trim_step_min and
trim_step_max at ss_cold (0.108 and 0.391 % at 3 sigma). A code step kicks
EMIT and INB for some 40 ns, the input pair swings fully for that time, and
its tail current lands on the 7.2 pF at VPB: a 6 mV step of VPB moved VREF
by 3.9 % for one code (ss, 27 C, 3.3 V, sample 5, extracted core), and
VREF then rang with a period of about 3 us. With the Miller capacitor the
same charge had moved VREF directly and settled without ringing. The zero
resistor went from 20 to 35 kohm, which raised the worst phase margin from
55.9 to 62.5 degrees with the rejection unchanged, and the trim testbench
now takes steps of at most 0.5 us, because a code read between steps of
2.2 us while VREF still rang came out 0.7 mV off; the 30 samples at ss_cold
then gave 0.201 and 0.291 %. The same ringing held VREF 0.7 mV off after
6 us in the model testbench, whose codes now last 10 us, and RSTB rose 8 ns
too late for the trim search at ss, 27 C, whose codes now start at 55 us.

Code reads after a carry
------------------------

Against a run with steps of at most 0.05 us and a tenth of the tolerance, the
trim testbench read the codes after a carry up to 0.13 mV off (code 00H after
3FH, ff_hot, sample 4; 0.01 mV after a one-bit step): VREF still rang 0.1 mV
4.5 us after a carry turned six branches at once. A code is now held 5 us,
7 us after a carry of three bits, 10 us after four and 15 us after five or
six (nitstay/trimcodes.py writes the bit sources), and the time-step
tolerance went from 7 to 20, which takes a quarter off the run. Against the
same tight run on the same schedule every code lies within 0.04 mV (ss_cold,
sample 2).

Collapse test without headroom
------------------------------

The first collapse test loaded its pair with a PMOS mirror. With the pair's
gates at the PNP emitters (0.7 to 0.8 V) the diode's 1 V at -40 C left it
dead below about 1.9 V: at 1.45 V, ss_cold, it read VREF as valid down to
0.56 V. The load is now a current source from the test's own bias at 0.55
of the tail, which needs only its saturation voltage, and the test trips at
0.96 V falling at 1.45 V, ss_cold (the test alone, VREF ramped at
10 mV/us).

Zero-current state after release
--------------------------------

With VPB pulled to VDD for 10 us after release (1.8 V, ss_cold) the core did
not form again: VREF stayed at 0.18 V with FORMED high. With INB and EMIT at
0.18 V the formed detector's native pair has no headroom for its tail, so
its load pulls fb high, FORMED keeps the start-up's pull-down enabled, and
the bypass let go with VPB at 0.76 V, where MPOUT at -40 C carries only
0.18 uA. The collapse test now also pulls VPB down through 4 Mohm while
VREF is low, and the core forms again 42 us after the forcing. Through
1 Mohm the same kick raised VREF's peak on the 10 us ramp to 5.5 V at
ss_cold from 2.78 to 3.17 V; through 4 Mohm the peak is 2.63 V.

Logic-supply detector
---------------------

The first detector against VREF / 2 lagged by up to 29 mV at its tap on a
5 mV/us ramp at 5.5 V, because its first stage slewed into an 8 um2 gate;
the second stage's PMOS is now 1 by 1 um. Its bias device on VPB cost 1.1 dB
of rejection at ss_cold, 1.8 V, through its gate area, and a 0.42 by 2 um
device brings it back within 0.2 dB. Every copy of VPB repeats a load on
VREF, so the 10 Mohm reference divider first cost about 0.18 uA more than
its own current; at 20 Mohm the detector adds about 0.4 uA from VDD at tt,
3.3 V (powerup testbench, supply_current 21.41 against 21.13 uA).

Reset comparator speed and taps
-------------------------------

The comparator answered a fall at 1 mV/us after 4.0 to 4.7 us, because its
first stage, at full gain and with the wide pair's drain capacitance, crossed
its linear range slowly. A smaller pair (W20 L2), a one-unit tail, a 7 Mohm
resistor that holds the first stage's gain near 100 and a small, rebalanced
second stage bring it to 0.6 to 1.4 us. Hysteresis read 10 to 15 mV higher at
4 mV/us than at 1 mV/us, because VDD coupled into the 20 Mohm taps through the
switch gates and the pair and the pair's gate-drain charge loaded the sense
node; the 5 Mohm string and the gain limit cut the gap to 4 to 6 mV. At 125 C
the 20 Mohm string's taps also read 0.4 % low from leakage (0.04 % at 5 Mohm).
A W10 L1 pair raised the rising threshold's sigma to 24.5 mV; W20 L2 with a
W10 L16 mirror gives about 17 mV. Dropping the stacked bias for one unit copy
cost 0.7 dB of supply rejection, so the stack stays with a 2:1 tail mirror.
Codes 1FH and 20H fit 30 to 120 mV at 1 mV/us, but groups of eight codes
cannot hold every code: codes -30, -29 and -21 are estimated at 25 to 29 mV at
ss_cold from a linear fit of the runs (schematic reset block). In one
mismatch sample (tt, sample 9) a short tap segment settled on a false
solution of the resistor model at 620 V; segments drawn as three parallel
stripes of three times the length avoid it on branch comparator (955cc9d),
which is not yet merged.

Release latch withdrawn by the hold restart
-------------------------------------------

At ff_hot on the 10 us ramp to 5.5 V, with time steps of 1 ns, RELEASE rose
and fell back 50 times from 34.6 us and RSTB had not risen by 70 us; with the
release testbench's windows of fine steps it took 5 attempts after the
power-up and 3 after a recovery from 1.5 V, and with the powerup testbench's
0.2 us steps the latch set at some later attempt (schematic reset block).
The hold restart took release_n as an input, and its PMOS turned the restart
on about one threshold below VDD, near 4.4 V at 5.5 V, long before release_n
was low enough for the latch to hold itself. The restart emptied the timer,
waiting rose again and the latch's pull-down won, so RELEASE, the restart and
the timer formed a loop with no clean set, widest at 5.5 V. The restart now
reads release_late_n, an inverter on RELEASE through 2 Mohm and 0.2 pF, so the
timer is emptied about 0.3 us after the latch has set. RELEASE then rises
exactly once at tt, ss_cold and ff_hot at 1.8 and 5.5 V, after the power-up
and after the recovery (release testbench, signoff sim). A release that the
comparator clears within those 0.3 us leaves the timer full and returns
without a new hold once VDD is back above the rising threshold; that takes a
fall of VDD by the whole hysteresis within 0.3 us of the release.

Restart kick on in steady state
-------------------------------

The restart kick took its gate from vref_low, the collapse test's analogue
output, which rests at 0.46 to 0.59 V while VREF is good because the test's
native pair holds its tail up. At 125 C that is near the threshold of a 5 V
NMOS, so the kick drew 15.96 nA from VPB at ff_hot, 1.8 V, against the 5 nA
that the start-up bypass is allowed (powerup testbench, code 05H, 10 us ramp).
On VPB, the first stage's output, that conductance cost 26 dB of loop gain at
1 kHz and moved VREF by up to 7.6 mV with temperature and process. The kick
now takes kick_on, an inverter on vref_ok, which is at VSS while VREF is good:
0.019 and 0.020 nA at ff_hot, 1.8 and 5.5 V, and VREF at ff_hot 5.5 V moves
from 1.2210 to 1.2158 V with code 05H (signoff sim, schematic reset block).
The kick still restarts the zero-current state: the collapse testbench resets
within 0.40 to 1.35 us and releases again at every corner.

Code 20H reload near the rising threshold
-----------------------------------------

In the brown-out testbench's slow 20H runs, where VDD rests 5 to 6 mV above
the rising threshold after the 1 mV/us ramp, RSTB rose, code 20H loaded 19 us
later, and RSTB fell again within about 0.14 us, at every corner (clean-clone
run of 30389a3). The load switches the comparator's reference from tap_0 to
tap_m4 (0.272 of VREF) at once, while VREF needs microseconds to fall by the
code; until it has, the reference stands 8.9 % high, which reads as VDD below
the falling threshold for any VDD under about 1.74 V. The release clears, the
trim returns to 00H, and after the next hold the part releases and loads
again. At ff_hot the run ends between a release and its load, so
brownout_reload counts one missed load; at tt and ss_cold it ends just after
a load and counts none. The tap, or its effect on the comparator, must follow
VREF rather than lead it; this is not built, and brownout_reload stays in
``signoff/pending``.
