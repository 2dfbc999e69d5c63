..
   ----------------------------------------------------------------------------
   design_notes.rst : design failures met while building fanif
   ----------------------------------------------------------------------------

================================
fanif design notes
================================

Each note gives a failure that a simulation showed while the first whole
circuit was built, its cause and the fix that is now in the design. Figures
are from the schematic with estimated wire loads.

1. Negative noise of fully-on 5 V NMOS devices
==============================================

The first noise run reported 0.75 nV/rtHz, about a quarter of the hand
estimate, and two contributors were ``nan``. A fully-on nfet_g5v0d10v5 (gate
near vdd, no drain-source voltage) has negative thermal noise in the PDK
model, so its contribution is negative and the total reads low. A sweep of
gate voltage and length showed the noise positive at every corner only for
L = 4 um at 5 V of gate drive (L = 2 um still fails at ss_cold). Every 5 V
NMOS that can sit fully on during the noise analysis (selector switches,
source holds, level-shifter output stages) is now 4 um long, and the noise
bench refuses any negative or undefined contributor. The input-referred
density in the first run was also halved by mistake: each bench source drives
half of the differential voltage, so the density referred to the source is
twice that referred to one bench source.

2. PDK diode subcircuits break KCL
==================================

With the isolated p-well junctions drawn as the PDK's ``diode_pw2dn`` and
``diode_ps2dn`` subcircuits, the degenerated pair lost a third of its tail
current at 5 V and the gain moved 1 dB with supply. A two-device test showed
that a MOS drain and source current no longer agree once any PDK diode
subcircuit is in the netlist, while a plain ``D`` element with its own model
is harmless. The junctions are now estimated capacitors in fanif_amp.

3. Gain spread of the constant-gm core
======================================

With core devices at the length and current density of the common-gate
devices (L = 0.7 um), the gain spanned 3.0 dB over the four corners and both
supplies. The short devices are far from square law, so the core did not
keep gm constant. A sweep of core length, width and ratio found 30/2 um and
60/2 um core devices best. The gain now spans 2.8 dB over four corners and
two supplies, most of it because the 100 ohm source is fixed while the load
resistor moves with the corner.

4. Core current moved with supply
=================================

The core current was 6% higher at 5.0 V than at 3.0 V. The second core device
saw a drain voltage that followed vdd, and drain-induced barrier lowering
moved the 60 mV across the core resistor. Cascodes now give both core devices
the same drain voltage, from a cascode bias fed by a cascoded ibias mirror.
The second review then found the core devices still in triode and the core
current 7% (tt) to 10% (ff_hot) higher at 5.0 V. The NMOS cascode bias device
was lengthened so that both core devices keep 0.1 V above their saturation
voltage, and the PMOS cascode bias was made weaker so that the core mirror
keeps 0.7 V across its devices. The change from 3.0 to 5.0 V is now 0.7% at
tt and ss_cold and 1.3% at ff_hot.

5. Gain moved with supply through body effect
=============================================

The degenerated pair's sources sit about 2 V higher at 5.0 V than at 3.0 V, so
its gmb and its gain changed by 0.3 dB. Each device of the pair now sits in
an isolated p-well with its body on its own source, as the follower does.

6. Output swing at ss_cold
==========================

The first cut compressed by 1 dB at 0.48 Vpp at ss_cold. The degenerated
pair's drain sat only 0.35 V below vdd, so the output drain reached vdd and
the pair cut off. The drops on both the common-gate loads and the pair's
drain loads were raised (more core current, longer drain loads) so that both
move together over the corners. The 1 dB point is now above 1.1 Vpp at both
slow corners.

7. Slow reselection of a band
=============================

After a band change the new band needed about 1 us. Two causes were found.
The PMOS switch that passes vcg to a common-gate line had its n-well on vdd,
so body effect left it nearly off; the n-well now sits on vcg. The source
nodes of a deselected pair drifted to a leakage balance and had to slew back
through the 0.5 nF blocking capacitors; they are now held at vsrc, the
operating level of the source nodes, while their pair is off (note 11 gives
how vsrc is made). The 0.8 pF
capacitors on the selector's gate lines took charge from vbn and vcg when a
pair switched on; they were removed and vbn and vcg got 20 pF each.

8. Test mode in an AC analysis
==============================

With the injector band latched in fanif_ctrl, the operating point with
test_en high has two solutions. A nodeset held only while Newton converged
without gmin stepping, and three of ten mismatch samples lost the band. The
test-mode figures now come from a transient that raises test_en after
sel_lb is set, as the tester does.

9. Tone fits after a band change
================================

The old band's tone seemed to be only 20 dB down 100 ns after a band change.
The same number appeared with the old band's source off: the DC step at the
output leaks into a windowed fit. The switch bench now runs three transients
(both tones, each tone off) and fits each band's own contribution.

10. Sign of the common-mode term in test mode
=============================================

Injected on the p legs, the common-mode half of a one-leg injection lowered
the test-mode gain by 0.15 to 0.19 dB, which added to the high resistor
corner and left ss_hot at 1.45 dB against the 1.5 dB limit. The injector now
drives the n legs, where the term adds to the test-mode gain.

11. DC from test_in into a held source
=====================================

The second review ran the tester's step order: low-band gain, low-band
isolation with test_en high, high-band gain, high-band isolation. During the
low-band isolation the latched injector joined a 0 V test_in to a deselected
source pin held at vsrc, whose RC filter then sagged by 0.4 V and took 55 us
to recover. The band reselected after it started overdriven, and its
isolation read 20 dB low 200 ns after the edge. Two changes fix it. Each
injector has a 9.8 pF blocking capacitor, so test_in draws no DC from the
pins (the nominal injector ratio takes the capacitor's impedance at 20 MHz),
and vsrc comes from a source follower, a tenth-scale copy of one half of a
common-gate pair on its own sink, instead of an RC tap of the replica. The
first band change after power-up, which waited 65 us for the RC-fed pins,
now settles in 160 ns at most.

12. Gain spread over mismatch
=============================

A scratch Monte Carlo of the 50 MHz gain (25 samples at ss_cold, 3.0 V)
gave a sigma of 0.34 dB, and one sample of the swing_mc row sat 1.9 dB below
another. The constant-gm core has only 35 mV across its resistor, so offsets
in its devices, its PMOS mirror and the resistor itself move its current,
and the sink and tail diodes add their own offsets. The core devices are now
60/4 and 120/4 um, the PMOS mirror devices 40/4 um, the core resistor 4 um
wide, and the sink and tail diodes 30/4 and 15/8 um. The same scratch run
then gave 0.15 dB at ss_cold and 0.09 dB at tt, and the longer core also
narrowed the gain over corners and supplies from 1.7 to 1.1 dB. The row
gain_mc now holds 20 mismatch samples at ss_cold and ff_hot to the gain
window in every CI run.

13. Negative noise in a level shifter at ff_cold
=========================================


At ff_cold the noise bench stopped, because the pull-down of the high-band
enable's level shifter (xlshb.xm4, nfet_g5v0d10v5 8/0.5 um, fully on with
its input low) gave -1.0e-41 V^2/Hz, and the selection shifter's xm3 gave
-4.0e-29 V^2/Hz. Both are the PDK fault of note 1 in a device that was left
short. The two latch pull-downs of fanif_levelshift are now 32/4 um, so every
5 V NMOS that sits fully on during the noise analysis is 4 um long, and the
bench prints the worst contributor at every corner. The weaker pull-down
slows the latch, and the band switch-over at ss_cold (a stretch row) moved
from 390 ns to 440 ns on the schematic. A 64/4 um pull-down, which keeps the
old strength, was slower still (460 ns) because of its drain and gate load.

14. Power-up judged against its own final level
===============================================

The power-up figure ended when the selected tone stayed within 0.5 dB of its
own level at the end of the run. A bias core that starts into a wrong state,
and holds the CG current at a tenth of its value, gives a steady tone about
15 dB low and passed. The bench now predicts each band's tone from an AC
analysis at the same corner and supply, the figure ends only when the tone is
within 0.5 dB of that prediction, and the run fails if it never gets there.
The core current at the end of the ramp is printed next to its
operating-point value.

15. Thick-oxide marker on the selector's tap rings
==================================================

The first selector layout failed the PDK's KLayout DRC at five places
(hvi.1, thick-oxide marker narrower than 0.6 um), all on the tap rings around
the arrays. The ring generator of the Magic PDK draws a 0.17 um 5 V p+
diffusion, and the marker that Magic writes around it is too narrow where
nothing else widens it. The layout script now paints each ring side 0.6 um
wide before the generator adds its contacts, and `signoff run
signoff/selector.toml` reports no DRC error.

16. Test-mode error at the fast, cold corner
============================================

With the fifth corner (ff, 5.0 V, -40 C, low resistors and capacitors) the
test-mode gain read 15.39 dB against a mission gain of 13.72 dB, an error of
+1.67 dB against the 1.5 dB limit of the specification. The injector was five
res_high_po units (W = 2 um, L = 10.9 um) and a 9.8 pF MIM, so its impedance
at 20 MHz was almost all poly. res_high_po is 15% low in its low corner and a
further 3.5% low at -40 C, and the injector ratio followed it. The
amplifier's own error terms were small beside it.

One injector path alone (resistors, MIM and the switch on, source end held at
1.0 V) was run in a plain ngspice AC deck on the PDK models at each corner.
The MIM has no temperature coefficient, and its low corner goes with the
resistor's low corner, so its reactance rises where the poly falls. A path
whose MIM carries about half of |Zinj| therefore spreads far less. A scan of
unit count, unit length and MIM size settled on three units of W = 2 um,
L = 12.1 um and a 23 x 23 um MIM (1.07 pF), whose typical |Zinj| of 9.91 kohm
is close to the old 9.94 kohm, so the tester's stimulus level is unchanged.
The change of |Zs|/|Zinj| from its typical value is given below for both
paths (AC run of the path alone, schematic devices).

======= ======================== =========================
Corner  Five units, 9.8 pF (dB)  Three units, 1.07 pF (dB)
======= ======================== =========================
tt      0                        0
ss_cold -0.85                    +0.09
ss_hot  -1.37                    -0.22
ff_hot  +1.03                    -0.28
ff_cold +1.53                    -0.11
======= ======================== =========================

The nominal ratio in fanif_meas/testmode.py is now |100 - j15.9| ohm over
|6579 - j7415| ohm, the typical path at 20 MHz, 27 C and 5.0 V from the same
AC run (-39.82 dB, against -39.84 dB before). The fixture copies in the
testmode bench are now three units and the same MIM, in place of five units
and an ideal 1 uF capacitor.

This was the first attempt, and it met every test-mode row. The figures below
come from ``signoff sim signoff/fanif.toml testmode`` at each corner on the
schematic with estimated wire loads, without mismatch. The signed error is
test-mode gain minus mission-mode gain, and the rows judge its magnitude.

======= ================ ================ =========== ===================
Corner  Error, LB (dB)   Error, HB (dB)   Diff. (dB)  cm_term, LB/HB (dB)
======= ================ ================ =========== ===================
tt      +0.144           +0.144           1e-7        0.159
ss_cold +0.254           +0.254           8e-8        0.164
ss_hot  +0.048           +0.048           9e-8        0.272
ff_hot  -0.107           -0.107           9e-10       0.183
ff_cold +0.052           +0.052           8e-9        0.174
======= ================ ================ =========== ===================

With 10 mismatch samples the error read 0.109 to 0.166 dB at tt and 0.018 to
0.076 dB at ff_cold, and the band difference error 0.022 dB and 0.015 dB at
most. The ac bench at tt and ff_cold gave the same gain, flatness and
rejection as the previous revision to five digits (14.240 and 13.691 dB at
50 MHz). The isolation bench read 73.1 dB at tt, 63.4 dB at ss_hot and
63.1 dB at ff_cold, against 62.3 dB at ss_hot and 64.5 dB at ff_cold on the
previous revision. Both benches were run with ``signoff sim`` on the
schematic, without mismatch. The smaller MIM also takes about a ninth of the
old charge from the source node when the switch closes. Each MIM's bottom
plate must sit on the switch side, where the pair's source node shunts its
parasitic capacitance.

17. Sink mirror ratio over corners
==================================

The sinks (150/1 um) and the vsrc sink XM33 (15/1 um) mirrored a 30/4 um
diode whose drain sat at its own gate, about 1.1 V, while the sink drains sit
at the common-gate source level (0.36 V at ss_cold). The different length and
drain voltage left the ratio of sink current to diode current free to move
with the corner, from 19.9 to 24.3. This current is not controlled by the
constant-gm core.

The diode M22 now has the sinks' length, and its drain is held at the
common-gate source level by a cascode M34 (gate on vcg), which copies a
common-gate device at its current density; vbn is taken from the cascode's
drain. The first attempt made M22 a single 7.5/1 um finger, a twentieth of a
sink. It held the ratio within 20.90 to 21.51 over the corners, but the
7.5 um finger falls in another width bin of the model than the sinks' 15 um
fingers, so the ratio read 21.2 rather than 20, its area was 7.5 um², and
the switch-over at ff_hot and 3.0 V (a stretch row) slowed from 295 ns to
605 ns while vcg recovered from charging the new band's gate line.

The second attempt, which stands, makes M22 one sink finger (15/1 um), so
the ratio is 10 by geometry and in the same width bin. The sink bias mirror
M20 (80/4 um) and its cascode M21 (40/1 um) now carry twice the core current
into it, and M34 is 30/0.7 um, two common-gate fingers, so that it keeps the
common-gate current density at the doubled current. The rows mirror_lb and
mirror_hb hold the ratio within 9.7 to 10.3.

The table below gives the mirror bench (``signoff sim signoff/fanif.toml
mirror`` at each corner, extracted selector, the rest schematic, no
mismatch) before the change and with the 15/1 um diode. The ratio is the
same in both bands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio, 30/4 diode
     - Ratio, 15/1 diode
     - Sink current, 30/4 diode (mA)
     - Sink current, 15/1 diode (mA)
     - Sink and diode drain, 15/1 diode (V)
   * - tt
     - 22.04
     - 10.09
     - 1.042
     - 0.954
     - 0.576, 0.551
   * - ss_cold
     - 19.90
     - 10.05
     - 0.548
     - 0.554
     - 0.364, 0.356
   * - ss_hot
     - 20.35
     - 10.04
     - 0.941
     - 0.928
     - 0.638, 0.627
   * - ff_hot
     - 23.06
     - 10.06
     - 1.842
     - 1.608
     - 0.851, 0.814
   * - ff_cold
     - 24.31
     - 10.15
     - 1.102
     - 0.921
     - 0.465, 0.443

With 20 mismatch samples at tt (same bench, ``--samples 20``) the ratio
spans 9.81 to 10.25 with a sigma of 0.12, so the 3% window sits about 2.5
sigma from the mean. The loop from vbn through M22 and M34 back to vbn has
its dominant pole on the 20 pF at vbn and its second pole at the diode drain.
In the mirror bench the impedance of vbn rises nowhere above its
low-frequency value from 1 kHz to 1 GHz, a 1 uA step into vbn settles with
at most 0.06% overshoot at every corner, and a ramp of vdd and ibias from
zero brings the diode current to its operating-point value at every corner.

The old error leaned against the core's own gain spread (low sink current at
ss_cold, high at ff_hot), so the gain now follows the core alone, about
0.025 dB for each percent of sink current. The switch bench
(``signoff sim signoff/fanif.toml switch`` at each corner, 3.0 and 5.0 V)
gives a switch-over of 260 ns at tt, 325 ns at ss_cold, 315 ns at ss_hot,
220 ns at ff_hot and 225 ns at ff_cold, against the 200 ns stretch row, and
a worst gain error of 0.90 dB (ff_hot, 3.0 V) against 2 dB. The other rows
that depend on the sink current are in the README's results table from the
full run of this revision.

18. Crossed corners
===================

Each block's shortest bench (ac, testmode, switch, powerup, mirror, outdc,
noise) was run once, outside CI and without mismatch, at twelve corners that
cross the five locked ones within the specification's ranges (3.0 to 5.0 V,
-40 to 85 C, the kit's process, resistor and capacitor corners), with the
selector extracted and the rest schematic: ss at 5.0 V cold and hot, ff at
3.0 V cold and hot, ss with low resistors and capacitors at 3.0 V cold and
hot, ff with high resistors and capacitors (5.0 V cold, 3.0 V hot), tt with
high resistors and capacitors at 3.0 V and -40 C, tt with low ones at 5.0 V
and 85 C, sf at 3.0 V and 85 C with high resistors and low capacitors, and fs
at 5.0 V and -40 C with low resistors and high capacitors. The testmode bench
was then run at six more corners where the resistor and capacitor corners
move apart (low resistors with high capacitors, and the reverse). The
configuration was a scratch copy of the sign-off configuration with those
corners in place of the locked ones, run with ``signoff sim ... --corner C
--samples 0``.

Gain (13.04 to 14.56 dB), flatness (0.49 dB at most), rejection (59.3 dB at
least), noise (4.07 nV/rtHz at most), power-up (1.22 us at most), the mirror
ratio (10.04 to 10.23), the switch gain error (0.90 dB at most), the
deselected pair's gate-source voltage (-0.37 V at most) and the test-mode
band difference (0.001 dB at most) met their rows at every crossed corner.
Three things did not.

* Test mode at 3.0 V, 85 C with low resistors and ss devices: the error is
  1.79 dB with low capacitors and 3.06 dB with high capacitors, against
  1.5 dB. The mission gain is right (13.56 dB); the one-leg injection's
  common-mode half reaches the output (its term reads 2.08 dB against 0.27 dB
  at ss_hot). The constant-gm core's current goes as 1/(mu R^2), so with
  low resistors and hot devices the degenerated pair's tails carry 1.1 mA
  (0.70 mA at ss_hot), the load drops grow as 1/(mu R), and the tails sit at
  0.64 V against a saturation voltage of 0.76 V. In triode they no longer
  reject the common mode. A scratch run with the tails and their diode twice
  as wide saturated them and brought the error to 1.11 dB, but the tail
  current rose to 1.19 mA, the output fell to 0.77 V and the mission gain
  fell 0.8 dB, so it was not taken. A mend needs headroom in the two gain
  stages at 3.0 V that does not shrink as 1/(mu R): for example less overdrive
  in the common-gate pair, or a tail current that goes as 1/R.
* Test mode with the resistor and capacitor corners apart: with low
  resistors and high capacitors the injector's impedance falls in both of
  its halves, and the error reads 1.39 dB at tt, ff and fs, 5.0 V, -40 C,
  within 0.11 dB of the row. The MIM share of design note 16 cancels the
  poly's spread only where both passives move the same way, as at the locked
  corners.
* Output DC level at 3.0 V, 85 C with low resistors: 0.856 V (ss) and
  0.883 V (ff) against the 0.9 V of the assumed ADC window, for the same
  reason as the first case.

The band switch-over (a stretch row) read up to 660 ns at 3.0 V, 85 C with
low resistors (ff and ss) and at tt, 5.0 V, 85 C with low resistors, against
325 ns at the locked corners. The three misses are on the list of open items
under crossed_corners; no row of the sign-off configuration runs these
corners, since its corners are the locked five.

19. Model gain pinned to the transistors at 50 MHz
==================================================

The first fit of the Verilog-A model drew its high-pass corner and poles by
least squares from the 1 to 500 MHz response of each band, and then scaled
the gain so that the fitted curve passed exactly through the transistors'
50 MHz gain. model_gain then read 0.00087 dB at every corner. That figure
only showed that the compiled model and its card reached the simulator, not
that the model's shape follows the circuit. The gain is now a fourth free
parameter of the same least-squares fit, so the 50 MHz figure carries the
error of the two-pole shape. ``signoff sim signoff/fanif.toml model`` at each
corner (extracted selector, other leaves schematic, no mismatch) then read
0.0006 dB (tt), 0.010 dB (ss_cold), 0.050 dB (ss_hot), 0.0064 dB (ff_hot) and
0.0025 dB (ff_cold), against 0.3 dB. The worst fit leaves 0.24 dB rms over the
sweep, at ss_hot, and the model bench refuses a fit above 0.5 dB rms.

20. Band state of the model
===========================

The band-change state was first written as a ddt state whose rate was
limited by a tanh of its own error. Compiled by OpenVAF, it stopped the
operating point in ngspice with a singular matrix at the band node, and a
small linear term beside the tanh did not cure it, because the tanh loses
its slope far from the target. The state is now first order behind the tanh
of sel_lb. On transistors about 70% of the new band's gain arrives within
35 ns and the rest settles with a time constant of 60 to 77 ns, so the model
passes a fitted share (switch_tail) of the gain through the state and the
rest at once. The model's 0.1 dB settling time is within 15 ns of the
switch bench's at each corner (model bench, first cut).

21. Dither that did not repeat
==============================

The sequencer bench's ADC takes Gaussian dither from a trrandom source. With
``set rndseed`` in the start-up file or in the control block, two runs of
the same deck drew different values, so a verdict near a window edge could
change from run to run. ``.options seed`` makes trrandom repeat: two runs of
the same part gave identical output files. The deck sets the seed that way.

22. Sequencer arithmetic at the slow logic corner
=================================================

The first sequencer accumulated with adders up to 67 bits wide and scaled
the isolation power by 10^4 with a multiplier. A synthesis check (Yosys with
slang, ideal wires, OpenSTA at ss, -40 C, 1.60 V) missed the 12.5 ns clock by
9.8 ns. The isolation steps now take exactly 100 times the samples of the
gain steps, so a tone 40 dB down gives the same I^2 + Q^2 as the gain step
and the limit is a plain comparison. Every accumulator is a 12-bit low part
and a high part that takes its carry a cycle later, and I^2 + Q^2 is formed
by a shift-and-add multiplier over several cycles. The same check then left
3.5 ns of slack. The flow's routed figures are in the README.

23. Clock of the cosimulation bench
===================================

A pulse source for the 80 MHz clock took 208 s of ngspice for one sequencer
run, because the time steps after each corner of every pulse are short. The
clock is now a behavioural source that is high only within 30 ps of each
12.5 ns breakpoint of the dither source, and one run takes about 35 s. The
sampling edge falls on a breakpoint, so each sample takes one dither value.

24. Sequencer flow
==================

Four failures came up while the sequencer was taken through the stock flow
on sky130hd, each seen in a run of flow/seq_flow.sh.

* The router's DRC check, run on the routed design after OpenRCX extraction
  in the same OpenROAD session, reported thousands of shorts that the router
  itself had not found. The report script now runs the DRC and antenna
  checks before it extracts.
* Clock-tree leaf buffers drove 11 to 12 loads against the constraints'
  fanout limit of 10. The tree is now built with clusters of 8.
* On the routed design, slew and load at the slow corner were about 5% over
  the Liberty limits that repair had met on estimated wires. Repair now keeps
  20% margin on both.
* Signoff runs each command on one thread, and the flow then took 10.8
  minutes, 3 of them in the detailed router's second pin-access search.
  The router runs without that search (-no_pin_access), and the whole
  testbench then took 5.6 to 8.3 minutes. The routed design is clean without
  it. Should a later change leave a cell without an access point, the router
  will report it as a fault or a DRC marker, which the violations row counts.

Yosys's own Verilog reader refused the functions of the RTL, so the flow
reads it with the slang front end.

25. Crossed corners of revision B
=================================

.. crossed-table-start

``make crossed`` wrote this part, run as ``make crossed`` on revision c2bb900
with no uncommitted changes. Each bench ran at each corner below without
mismatch, with the selector extracted and the other leaves on their
schematics.

The corners are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors
     - Capacitors
     - vdd (V)
     - Temperature (C)
     - vddl (V)
   * - ss_hh_5v_cold
     - ss
     - high
     - high
     - 5.0
     - -40
     - 1.98
   * - ss_hh_5v_hot
     - ss
     - high
     - high
     - 5.0
     - 85
     - 1.98
   * - ff_ll_3v_cold
     - ff
     - low
     - low
     - 3.0
     - -40
     - 1.62
   * - ff_ll_3v_hot
     - ff
     - low
     - low
     - 3.0
     - 85
     - 1.62
   * - ss_ll_3v_cold
     - ss
     - low
     - low
     - 3.0
     - -40
     - 1.62
   * - ss_ll_3v_hot
     - ss
     - low
     - low
     - 3.0
     - 85
     - 1.62
   * - ff_hh_5v_cold
     - ff
     - high
     - high
     - 5.0
     - -40
     - 1.98
   * - ff_hh_3v_hot
     - ff
     - high
     - high
     - 3.0
     - 85
     - 1.62
   * - tt_hh_3v_cold
     - tt
     - high
     - high
     - 3.0
     - -40
     - 1.62
   * - tt_ll_5v_hot
     - tt
     - low
     - low
     - 5.0
     - 85
     - 1.8
   * - sf_hl_3v_hot
     - sf
     - high
     - low
     - 3.0
     - 85
     - 1.62
   * - fs_lh_5v_cold
     - fs
     - low
     - high
     - 5.0
     - -40
     - 1.98
   * - ss_lh_3v_hot
     - ss
     - low
     - high
     - 3.0
     - 85
     - 1.62
   * - tt_lh_5v_cold
     - tt
     - low
     - high
     - 5.0
     - -40
     - 1.8
   * - ff_lh_5v_cold
     - ff
     - low
     - high
     - 5.0
     - -40
     - 1.98
   * - ss_hl_3v_cold
     - ss
     - high
     - low
     - 3.0
     - -40
     - 1.62
   * - tt_hl_3v_hot
     - tt
     - high
     - low
     - 3.0
     - 85
     - 1.62
   * - ff_hl_5v_hot
     - ff
     - high
     - low
     - 5.0
     - 85
     - 1.98

The signal figures are given below. Each cell is the worst value that signoff
reported for that row at that corner (over both bands, or over 3.0 and 5.0 V
where the row runs more than once), in bold where signoff reported the row
missed. A figure that its run did not give reads missing, and a bench left out
of the run reads not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB), lb / hb, 12 to 16
     - Flatness (dB), lb / hb, at most 1
     - Rejection (dB), lb / hb, at least 40
     - Noise (nV/rtHz), lb / hb, at most 6
     - Test-mode error (dB), lb / hb, at most 1.5
     - Band difference (dB), at most 0.3
     - Off pair Vgs (V), lb / hb, at most 0.49
     - Switch gain error (dB), at most 2
     - Switch-over (ns), at most 200
   * - ss_hh_5v_cold
     - 14.78 / 14.78
     - 0.4026 / 0.4025
     - 60.39 / 60.05
     - 2.955 / 2.954
     - 0.2922 / 0.2921
     - 8.203e-05
     - -0.377 / -0.377
     - 0.8845
     - 200
   * - ss_hh_5v_hot
     - 14.56 / 14.56
     - 0.4386 / 0.4386
     - 59.87 / 59.56
     - 3.654 / 3.654
     - 0.02047 / 0.0205
     - 2.722e-05
     - -0.667 / -0.667
     - 0.6777
     - 130
   * - ff_ll_3v_cold
     - 13.18 / 13.18
     - 0.2544 / 0.2543
     - 61.47 / 61.07
     - 3.05 / 3.05
     - 0.1262 / 0.1262
     - 2.803e-05
     - -0.4475 / -0.4475
     - 0.7775
     - 130
   * - ff_ll_3v_hot
     - 12.6 / 12.6
     - 0.251 / 0.2509
     - 61.24 / 60.43
     - 3.775 / 3.775
     - 0.4205 / 0.4201
     - 0.0003897
     - -0.8139 / -0.8139
     - 1.353
     - 155
   * - ss_ll_3v_cold
     - 13.16 / 13.16
     - 0.2168 / 0.2167
     - 61.45 / 61.05
     - 3.026 / 3.026
     - 0.13 / 0.13
     - 3.507e-05
     - -0.456 / -0.456
     - 0.8069
     - 140
   * - ss_ll_3v_hot
     - 12.85 / 12.85
     - 0.2185 / 0.2186
     - 61.53 / 60.15
     - 3.858 / 3.857
     - 0.9832 / 0.9824
     - 0.0007428
     - -0.8197 / -0.8197
     - 1.106
     - **245**
   * - ff_hh_5v_cold
     - 14.67 / 14.67
     - 0.4674 / 0.4673
     - 60.39 / 60.05
     - 2.991 / 2.99
     - 0.2773 / 0.2772
     - 9.087e-05
     - -0.3731 / -0.3731
     - 0.7898
     - 175
   * - ff_hh_3v_hot
     - 14.01 / 14.01
     - 0.4952 / 0.4951
     - 59.68 / 59.31
     - 3.714 / 3.713
     - 0.01481 / 0.01467
     - 0.0001471
     - -0.6301 / -0.6301
     - 0.563
     - 155
   * - tt_hh_3v_cold
     - 14.57 / 14.57
     - 0.4379 / 0.4378
     - 59.99 / 59.65
     - 3.008 / 3.008
     - 0.2827 / 0.2826
     - 8.114e-05
     - -0.3589 / -0.3589
     - 0.8544
     - 150
   * - tt_ll_5v_hot
     - 13.19 / 13.19
     - 0.2469 / 0.2468
     - 61.26 / 60.92
     - 3.716 / 3.716
     - 0.07383 / 0.07383
     - 1.442e-06
     - -0.8667 / -0.8667
     - 1.256
     - 125
   * - sf_hl_3v_hot
     - 13.96 / 13.96
     - 0.4477 / 0.4477
     - 59.7 / 59.3
     - 3.729 / 3.729
     - 0.9489 / 0.9492
     - 0.0002112
     - -0.632 / -0.632
     - 0.4896
     - 145
   * - fs_lh_5v_cold
     - 13.39 / 13.39
     - 0.2423 / 0.2422
     - 61.77 / 61.46
     - 3.002 / 3.002
     - 1.424 / 1.424
     - 1.453e-05
     - -0.4725 / -0.4725
     - 0.7645
     - 125
   * - ss_lh_3v_hot
     - 12.87 / 12.87
     - 0.2187 / 0.2187
     - 61.52 / 60.17
     - 3.824 / 3.823
     - **2.237** / **2.236**
     - 0.0006814
     - -0.8196 / -0.8196
     - 1.084
     - **245**
   * - tt_lh_5v_cold
     - 13.39 / 13.39
     - 0.2369 / 0.2369
     - 61.79 / 61.45
     - 3.014 / 3.014
     - 1.432 / 1.432
     - 3.405e-05
     - -0.4695 / -0.4695
     - 0.7591
     - 130
   * - ff_lh_5v_cold
     - 13.38 / 13.38
     - 0.2574 / 0.2574
     - 61.81 / 61.47
     - 3.025 / 3.025
     - 1.427 / 1.427
     - 3.488e-05
     - -0.4662 / -0.4662
     - 0.7552
     - 125
   * - ss_hl_3v_cold
     - 14.58 / 14.58
     - 0.4075 / 0.4074
     - 60.01 / 59.64
     - 3.001 / 3.001
     - 0.7498 / 0.7499
     - 0.0001038
     - -0.3618 / -0.3618
     - 0.865
     - 150
   * - tt_hl_3v_hot
     - 14.05 / 14.05
     - 0.4604 / 0.4603
     - 59.68 / 59.28
     - 3.705 / 3.705
     - 0.9392 / 0.9394
     - 0.000198
     - -0.6368 / -0.6368
     - 0.6173
     - 155
   * - ff_hl_5v_hot
     - 14.4 / 14.4
     - 0.5091 / 0.5091
     - 59.9 / 59.57
     - 3.695 / 3.695
     - 1.019 / 1.019
     - 5.438e-05
     - -0.6548 / -0.6548
     - 0.5426
     - 130

The levels and margins are given below. HD3 is taken at 5.0 V. The device is
the number of the least margin in the headroom bench's device list.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power-up (us), at most 5
     - Mirror ratio, lb / hb, 9.7 to 10.3
     - Bias margin (V), at least 0.15
     - Output above vss (V), at least 0.9
     - Output below vdd (V), at least 0.9
     - HD3 (dBc), CG / pair / out, out at most -50
     - Headroom (V), at least 0.1
     - Device
   * - ss_hh_5v_cold
     - 0.2
     - 10.22 / 10.22
     - 0.1806
     - 3.047
     - 1.952
     - -47.74 / -33.79 / **-33.75**
     - 0.2097
     - 8
   * - ss_hh_5v_hot
     - 0.2
     - 10.06 / 10.06
     - 0.1915
     - 2.851
     - 2.149
     - -53.99 / -36.24 / **-36.18**
     - 0.3599
     - 8
   * - ff_ll_3v_cold
     - 0.22
     - 10.05 / 10.05
     - 0.1653
     - 1.245
     - 1.755
     - -53.14 / -35.59 / **-35.54**
     - 0.2453
     - 8
   * - ff_ll_3v_hot
     - 0.43
     - 10.04 / 10.04
     - **-0.2381**
     - 1.041
     - 1.959
     - -63.74 / -41.2 / **-41.09**
     - 0.165
     - 4
   * - ss_ll_3v_cold
     - 0.27
     - 10.05 / 10.05
     - **0.1114**
     - 1.194
     - 1.806
     - -57.93 / -39.21 / **-39.14**
     - 0.2473
     - 8
   * - ss_ll_3v_hot
     - 0.52
     - 10.03 / 10.03
     - **-0.3369**
     - 1.005
     - 1.995
     - -66.57 / -44.66 / **-44.5**
     - **0.03242**
     - 4
   * - ff_hh_5v_cold
     - 0.2
     - 10.24 / 10.24
     - 0.1883
     - 3.084
     - 1.916
     - -45.06 / -24.84 / **-24.84**
     - 0.2107
     - 8
   * - ff_hh_3v_hot
     - 0.38
     - 10.04 / 10.04
     - 0.2099
     - 1.04
     - 1.96
     - -48.14 / -27.19 / **-27.18**
     - 0.3343
     - 8
   * - tt_hh_3v_cold
     - 0.4
     - 10.05 / 10.05
     - 0.184
     - 1.164
     - 1.836
     - -45.61 / -29.12 / **-29.1**
     - 0.1945
     - 8
   * - tt_ll_5v_hot
     - 0.2
     - 10.06 / 10.06
     - 0.1603
     - 2.848
     - 2.152
     - -65.81 / -43.25 / **-43.12**
     - 0.4791
     - 8
   * - sf_hl_3v_hot
     - 0.37
     - 10.04 / 10.04
     - 0.197
     - 1.073
     - 1.927
     - -47.74 / -24.43 / **-24.42**
     - 0.334
     - 8
   * - fs_lh_5v_cold
     - 0.2
     - 10.14 / 10.14
     - 0.1522
     - 3.06
     - 1.94
     - -58.29 / -39.72 / **-39.65**
     - 0.2651
     - 8
   * - ss_lh_3v_hot
     - 0.53
     - 10.03 / 10.03
     - **-0.3369**
     - 1.005
     - 1.995
     - -66.63 / -44.71 / **-44.55**
     - **0.03242**
     - 4
   * - tt_lh_5v_cold
     - 0.2
     - 10.15 / 10.15
     - 0.1603
     - 3.121
     - 1.879
     - -56.28 / -38.13 / **-38.07**
     - 0.2636
     - 8
   * - ff_lh_5v_cold
     - 0.2
     - 10.15 / 10.15
     - 0.1769
     - 3.148
     - 1.852
     - -53.23 / -35.67 / **-35.63**
     - 0.2635
     - 8
   * - ss_hl_3v_cold
     - 0.37
     - 10.05 / 10.05
     - 0.1708
     - 1.148
     - 1.852
     - -47.68 / -33.71 / **-33.67**
     - 0.1949
     - 8
   * - tt_hl_3v_hot
     - 0.37
     - 10.04 / 10.04
     - 0.1886
     - 1.015
     - 1.985
     - -49.97 / -31.55 / **-31.52**
     - 0.3357
     - 8
   * - ff_hl_5v_hot
     - 0.2
     - 10.07 / 10.07
     - 0.2283
     - 2.902
     - 2.098
     - -48.12 / -27.13 / **-27.12**
     - 0.3583
     - 8

.. crossed-table-end

26. Third harmonic of the degenerated pair
==========================================

The hd3 stretch row (-50 dBc at 1 Vpp, 20 MHz, 5.0 V) was missed by 13 to
17 dB in revision a780748, and the pair sets the figure. The table below
gives each stage of that circuit and of three attempts on it. Every figure comes from a plain ngspice
run of the hd3 deck with the pair's drains and sources saved, at 5.0 V, low
band, with the selector extracted and the other leaves schematic. The
attempts were scratch copies of fanif_amp, which are not committed. The
figures are common-gate drains (differential), then the pair's drain dn, then
out, in dBc.

======= ===================== ===================== ===================== =====================
Corner  a780748               Attempt 1             Attempt 2             Attempt 3
======= ===================== ===================== ===================== =====================
tt      -55.8 / -37.5 / -37.5 -58.4 / -34.1 / -34.1 -43.1 / -35.6 / -35.5 -58.9 / -38.3 / -38.2
ss_cold -51.2 / -33.6 / -33.6 -50.5 / -28.4 / -28.5 -45.6 / -33.2 / -33.2 -50.3 / -27.7 / -27.7
ss_hot  -55.7 / -37.6 / -37.6 -59.7 / -35.9 / -35.9 -41.4 / -34.2 / -34.1 -60.0 / -39.7 / -39.6
ff_hot  -54.4 / -33.0 / -33.0 -63.8 / -38.5 / -38.4 -40.2 / -31.9 / -31.9 -64.6 / -41.8 / -41.7
ff_cold -55.1 / -36.9 / -36.9 -55.5 / -31.3 / -31.3 -45.2 / -36.5 / -36.4 -56.5 / -35.0 / -35.0
======= ===================== ===================== ===================== =====================

The square-law estimate of the plan, HD3 = (3/16) m^2 k for a current swing
m and a share k of 2/gm in the degeneration, does not describe the pair
of a780748. Its drain dn sits at the DC level of its gate, because the load drop
RD I2 and the common-gate drop RL I1 are both made by constant-gm currents
in the same resistor unit. At 1 Vpp dn falls 0.51 V while the gate rises
0.26 V, so the pair's drain-source voltage falls to 0.20 V (ff_hot) to
0.32 V (ss_cold) at the peak, at or below its saturation voltage, and the
device leaves saturation on every cycle. In a scratch run with ideal current
sources in place of bleeds (tails 2.5 times the current, the sources
carrying 60% of it, dn still at the gate's level) dn improved by only 1.8
to 3.4 dB, and by 9.8 dB at ss_cold, where the current swing had been
largest. With the ideal sources carrying more than the added current, so
that dn sat 0.15 to 0.55 V above the gate, the best of these runs reached
-51.6 dBc at out at tt and -50.6 dBc at ff_hot, but no better than
-46.5 dBc at ss_cold, where the common-gate stage alone reads -51.2 to
-51.7 dBc.

* Attempt 1 put PMOS bleed sources (240/1 um) on dp and dn, biased from a
  PMOS diode in fanif_amp that a copy of the tail current feeds through an
  RC filter referred to vdd. The tails were doubled (120/2 um) and RS was
  lengthened to hold the gain. The table shows the bleeds at 62.5% of the
  tail current. At 75% every corner was worse still (-27.6 to -32.8 dBc at
  out) and the gain fell by 2 dB. The load drop fell to 0.42 V (ss_cold) to
  0.61 V (tt), less than the 0.51 V swing plus the bleed's saturation
  voltage, so each bleed left saturation at the top of every cycle, and its
  output conductance loaded dn.
* Attempt 2 made the pair 400/1 um in place of 200/0.5 um at the same
  current, to lower its drain-induced barrier lowering. The pair still left
  saturation at the peak (0.25 V), the larger gate capacitance on the
  common-gate drains worsened the common-gate stage by 10 to 14 dB, and the
  flatness rose to 0.97 dB at ss_hot.
* Attempt 3 shortened RD and RS to 0.8 of their length at the same current,
  which lifts dn 0.11 to 0.24 V above the gate. The pair's drain-source
  voltage at the peak rose to 0.36 to 0.46 V, and tt, ss_hot and ff_hot
  improved by 1 to 9 dB. The current swing grows by the same factor, so at
  ss_cold, where the tail current is lowest, the pair swings 90% of its
  current and the figure fell to -27.7 dBc.

The three attempts and the bound give one constraint. A bleed source on dn
needs a load drop of at least 0.51 V plus its saturation voltage, about
0.7 V, and the pair needs its drain at least 0.25 V above its gate, so the
common-gate drop must be at least about 0.95 V at every corner at 5.0 V.
Under constant-gm bias it is 0.60 V at ss_cold and 1.42 V at ff_hot. Raising
it at ss_cold raises it at 3.0 V and 85 C as well, where the output DC level
(0.985 V worst against 0.9 V) and the tails (about 0.8 V of saturation
voltage) leave no room. A circuit that meets the row therefore needs the two
stages' DC levels decoupled (for example AC coupling between the stages with
the pair's gates biased from a replica of dn) or a common-gate current that
does not fall at -40 C, and with either, tail devices of lower saturation
voltage within the noise budget. The row stays on the list of open items.
With the tail line of note 27 the pair's current no longer grows at ff_hot,
so its drain sits above its gate there, and single hd3 runs of that circuit
read -41.1 dBc at ff_hot and -33.8 dBc at ss_cold, which now sets the
figure. The whole run's figures are in the README.

27. Headroom at 3.0 V and 85 C with low resistors
=================================================

The crossed corners of note 18 were run again on the rebuilt bias (testmode
and headroom benches, ``signoff sim`` on the configuration that ``make
crossed`` generates, no mismatch, selector extracted, other leaves
schematic). At 3.0 V and 85 C with ss devices and low resistors the test-mode
error still read 1.98 dB with low capacitors and 3.25 dB with high ones, and
the output DC level 0.855 V. A constant-gm current goes as 1/(mu R^2), and
there it is 1.48 times its typical value. The common-gate drop reached
1.43 V, the pair's sources sat at 0.61 V, and the tails were 0.17 V inside
triode, so the common-mode half of the one-leg injection reached out (its
term read 2.27 dB against 0.16 dB at tt).

The first attempt (note 18) doubled the tails and their diode. The second
took 40% of the sink, vcg replica and tail currents from ibias in place of
the core. It left the tails 0.16 V in saturation and the output at 0.95 V
there, but the gain over the locked corners then spanned 12.76 to 15.09 dB
in place of 13.17 to 14.58 dB, and function_corners read 1.63 dB at ff_hot
and 3.0 V against 2 dB, so it was not taken.

The third attempt, which stands, leaves the sinks and the vcg replica on
the core and takes half of the tail line's typical current from ibias (M51
and M52 in fanif_bias), so the pair's current and its load drop no longer
grow as 1/(mu R^2). The tails were tried at three lengths with the diode at
four times the tail's length, so that the ratio of 16 holds. The table gives
the test-mode error (low band) at four crossed corners and at tt, and the
least margin of the signal-path devices at the two hot, low-resistor corners
(headroom bench), from single ``signoff sim`` runs without mismatch.

=============== ========= ========= ========= ========= ===== ============= =============
Tails           ss, R low ss, R low tt, R low ff, R low tt    Margin, ss,   Margin, ff,
                C low     C high    C high    C high          R low, 3.0 V  R low, 3.0 V
                3.0 V hot 3.0 V hot 5.0 V     5.0 V                         
                (dB)      (dB)      cold (dB) cold (dB) (dB)  hot (V)       hot (V)
=============== ========= ========= ========= ========= ===== ============= =============
60/2 um         1.25      2.50      1.40      1.39      0.14  -0.05         0.088
60/1.5 um       0.98      2.24      1.43      1.43      0.18  0.032         0.165
60/1 um         0.81      2.06      1.51      1.51      0.27  0.129         0.251
=============== ========= ========= ========= ========= ===== ============= =============

Shorter tails keep more margin, but their output conductance and drain
capacitance pass more of the injection's common mode, whose term at tt rises
from 0.16 dB (2 um) to 0.20 dB (1.5 um) and 0.28 dB (1 um). At the
low-resistor, high-capacitor corners at -40 C, where the injector itself is
1.25 dB high (note 18), the 1 um tails pushed the error over 1.5 dB. The
tails are 60/1.5 um. The output DC level at the hot, low-resistor corners is
now above 1.0 V. Three cases stay open. The test-mode error at 3.0 V, 85 C
with ss devices, low resistors and high capacitors reads 2.24 dB, where the
common-mode term still reads 1.23 dB with the tails in saturation. The tails
keep 0.03 V of margin at 3.0 V, 85 C with ss devices and low resistors,
against 0.1 V. At the hot, low-resistor corners at 3.0 V the vcg replica's
cascode M24 leaves saturation, because the replica's resistor drop grows as
1/(mu R) like the common-gate drop, and the vbn buffer's tail M47 keeps
0.11 V at -40 C. The make crossed table of note 25 is the run of this
circuit.

The half of the tail current that comes from ibias no longer follows the
corner, so 2/gm of the pair tracks RS less closely. In the clean-clone run
of revision bb4d4a8 the gain spans 13.18 to 14.60 dB over the locked
corners, as before, but function_corners reads 1.35 dB at ff_hot and 3.0 V
against 0.90 dB in the run of revision A (8936720) and 2 dB allowed. Its
cause was not analysed. The test-mode gain now reaches 14.89 dB at ss_cold. The sequencer's gain window
was set from revision A's spread (12.80 to 15.04 dB before its margin for
dither noise), so a part 0.3 dB high from mismatch at ss_cold would sit
inside that margin. The window is set again with the 20 dB step of the
sequencer.

28. Supply rejection
====================

The output is one drain of the degenerated pair, whose loads RD return to
vdd, and the follower copies that drain, so supply ripple reaches out almost
unattenuated. The psrr bench puts 1 V of AC on vdd with the IF sources at
zero and prints the gain to out at 1, 10 and 50 MHz in each band, judged by
no row. In the clean-clone run of revision bb4d4a8 it read -0.68 dB
(ff_cold, 1 MHz) to -1.34 dB (ss_hot, 1 MHz), about 15 dB below the signal
gain, with the high band within 0.002 dB of the low band. 10 mVpp of ripple
at 10 MHz therefore gives about 9 mVpp at out, two codes of a 10-bit
converter over 4 V. No limit is set until the pair's loads have a regulated
rail, the first candidate of a later revision.

29. Gain switch and the 20 dB setting
=====================================

The 20 dB setting halves the pair's effective degeneration. A first cut
split RS into 22 units of 2/5.73 um (seven in parallel at each end, four in
each half of the middle) and shunted the middle with a 400/0.5 um switch,
sized by the hand rule (RS20 + 2/gm) = (RS14 + 2/gm)/2 with 2/gm of 221 ohm.
Its step read 5.35 dB at tt, and a second cut with the ratio set by 44 units
of 2/11.82 um (revision a967ab6) read 5.90 dB (ac testbench, one run at tt
each, selector extracted). The pair's
output conductance is the cause. gds of M1 is 0.32 mS, so ro is about
3.1 kohm against 1.33 kohm of RD, and the gain is gm RD / (1 + gm RS/2 +
(RD + RS/2)/ro). The last term shrinks less than the degeneration term when
RS falls, so the ends must be a smaller share of RS than the hand rule
gives.

The units also had to be long enough for their end resistance not to set
the ratio. One res_high_po unit of width 2 um reads about 200 ohm plus
163 ohm per um at tt (operating point of single units), so a unit of 3 um is
a third contact. RS is now 32 equal units of 2/8.17 um, eleven in parallel at
each end and five in each half of the middle, which keeps the 14 dB
degeneration at 888 ohm against 888 ohm before. The switch M9 is 500/0.5 um
with its body on the middle centre tap in its own p-well, so its threshold
carries no body effect at the 3.1 V source level. Its on-resistance read
5.8 to 8.3 ohm over the locked corners, 2.39% to 2.54% of the 20 dB
degeneration (operating point of M9 in the netlist of the ac testbench at
each corner, revision b4acee9, the circuit of the clean-clone run of
00da62d). The switch's p-well junction is an estimate of 0.4 pF on the
centre tap, scaled from the follower's by width.

In the 20 dB setting the pair's gain is twice as large, so its Miller
capacitance and the sources' capacitance weigh more, and flat20 reads 0.55 to
0.87 dB against 0.28 to 0.47 dB at 14 dB. The larger switch and its well
estimate add common-mode capacitance at the pair's sources, which raised
the test-mode error at ss_cold from 0.39 to 0.44 dB. The kit's negative
thermal noise of short, fully-on 5 V switches (toolchain notes, item 9) did
not appear: the noise bench printed M9's contribution positive at every
corner, about 0.05 nV/rtHz at the input.

The switch's gate edge reaches the pair's sources through about 1 pF of
gate capacitance. In the switch testbench at tt (``make plots`` on revision
00da62d) out dips by about 0.6 V, to 2.39 V, 12 ns after gain_hi falls, and
the tone is within 0.1 dB of its new level after 110 ns. The dip is a common
mode of the sources, which the single-ended output takes through the tails'
output conductance. No row holds it. A slower edge on gh would shrink it,
and was not tried.

HD3 in the 20 dB setting is printed by ``make hd3_20`` and judged by no row.
In its first run (revision b4acee9, selector extracted, no mismatch) out read
-36.69 dBc at tt, -34.75 at ss_cold, -37.21 at ss_hot, -40.29 at ff_hot and
-35.59 at ff_cold, with the pair's drain at -34.78 to -40.38 dBc and the
common-gate drains at -64.4 to -71.8 dBc. With A2 doubled the common-gate
stage's share falls by about 12 dB, as expected, and the pair's stays where
it is at 14 dB, because the pair leaves saturation at the peak either way
(note 26).

The model needed its own poles, injector ratio and input noise in the 20 dB
setting. With the 14 dB poles the 20 dB fit left 0.27 dB of error at 50 MHz,
the test-mode gain rises 0.14 dB less than the mission gain, and the input
noise is about 17% lower. When the noise power was written as a function of
gain_hi, OpenVAF dropped the low band's noise source and one pole of the
high band without a message. Each band's noise is now a unit source scaled
in the band input, and the model bench checks every model run against its
own card.

The ac testbench's flatness missed the ends of the 10 to 100 MHz band, which
lie between the points of its sweep. Both ends are now points of the sweep,
and flat_lb at ss_hot reads 0.47 dB in place of 0.40 dB.

30. Tester windows over supply and temperature
==============================================

The sequencer's first gain windows and gain-step limits were set from the
test-mode gains at the five locked corners, with 0.3 dB each side for
mismatch. A good part at ff, 3.0 V, 85 C with low resistors and capacitors
then failed the 20 dB step and the gain-step check, although every
specification row holds there. Its test-mode gains are the lowest of the
range (13.13 dB at 14 dB and 18.43 dB at 20 dB), and test mode reads the
14 dB gain 0.51 dB above the mission gain but the 20 dB gain only 0.15 dB
above it, so the test-mode step is 5.30 dB against 5.66 dB in mission mode
at 20 MHz. The 20 dB tone read 5.46 codes against a window from 5.57 codes,
and the step fell below the 5.50 dB limit. The sequencer bench ran only on
the model fitted at tt, and the crossed-corner sweep runs neither the
sequencer nor the 20 dB setting, so no row of the sign-off saw it.

The sequencer bench now fits the model at the corner of its row. The row
sequencer_3v_hot runs the good part on the model fitted at ff_hot with vdd
at 3.0 V and vddl at 1.62 V. On revision 7089176, with the old windows, it
counted 3 wrong verdicts (the 20 dB step and the gain-step check low, and
the overall pass bit low). ``make tester`` runs the testmode testbench in
both settings and the outdc testbench with 20 mismatch samples at every
crossing of 3.0 and 5.0 V with -40 and 85 C for tt, ss and ff, and testmode
with 10 mismatch samples at tt. It derives the windows from those runs and
fails when the sequencer's constants do not take them in. The windows are
now 2.79 to 4.01 codes at 14 dB, 5.20 to 8.11 codes at 20 dB and 4.98 to
6.45 dB for the step (datasheet section 7.2). The upper step limit fell from
6.50 dB, since the widest test-mode step (6.21 dB at ss, 5.0 V, -40 C) with
its allowances stays below 6.45 dB. The output DC window was left as it
was, because it takes in the low band's level at every crossing. The step
parts of the sequencer bench follow the limits in the RTL. A circuit whose
test-mode step follows the mission step more closely was not tried.

The first clean-clone run with the new row (revision 639321e) passed but
took 3010 s for signoff/fanif.toml, 371 s more than revision A. The
sign-off starts its runs in the order of the rows, and the new row, last in
the file, ran almost alone at the end beside the 20 dB swing runs. With both
rows first among the project's rows, the run of revision c4a7f1f took
2749 s.
