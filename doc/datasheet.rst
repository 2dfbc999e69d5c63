..
   ----------------------------------------------------------------------------
   datasheet.rst : fanif IF selector and ADC driver datasheet
   ----------------------------------------------------------------------------

===========================================
fanif: IF selector and ADC driver on SKY130
===========================================

1. Description
==============

fanif selects the low-band or the high-band IF output of a two-channel FMCW
radar receiver and drives one single-ended ADC input. It amplifies the chosen
band by 14 dB, flat within 1 dB from 10 to 100 MHz, into 1 kohm in parallel
with 3 pF. The unselected band is shut off by its bias current, so no switch
is in series with the signal. A resistor and MIM injector carries a tester
stimulus into either input pair, so both paths and both isolations can be
proven in production without an RF source. The IP runs from a 3.0 to 5.0 V
analog supply and a 1.8 V logic supply over -40 to 85 C.

Each band enters a common-gate differential pair whose two sources have their
own NMOS current sinks. Both pairs share one pair of res_high_po loads. A
source-degenerated pair converts the shared drains to one output, and a source
follower in an isolated p-well drives the ADC. The gain is set in the pair's
degeneration RS, whose middle units a 5 V NMOS switch shunts in the 20 dB
setting. The sinks and tails are biased
from a constant-gm core whose resistor is the loads' res_high_po unit, so the
gain is set by resistor ratios to first order. The bench current ibias starts
the core and sets the follower current and the cascode biases.

.. code-block:: text

    inlb_p/n --> CG pair LB --+                                  +----------+
      (0.5 nF off-chip)  sinks|  shared RL --> degenerated pair-->| follower |--> out
    inhb_p/n --> CG pair HB --+                  RD / RS, tails   +----------+   1 kohm || 3 pF
                    ^    ^
    test_in --> injector: R + MIM into the n leg of each pair, switched at the pair end
    sel_lb, test_en (vddl) --> decode, injector latch --> level shifters --> switches
    gain_hi (vddl) --> level shifter --> switch across the middle units of RS
    ibias (20 uA) --> constant-gm core, ibias mirrors, buffers --> vbn, vcg, vsrc, vtail, vfol

2. Pins
=======

The IP has the following pins.

============== ========= =========================== ==========================================
Pin            Direction Level                       Function
============== ========= =========================== ==========================================
vdd            supply    3.0 to 5.0 V                Analog supply
vddl           supply    1.8 V +-10%                 Logic supply of the control inputs
vss            ground    0 V                         Ground and substrate
inlb_p, inlb_n input     AC coupled                  Low-band IF input, 200 ohm differential
inhb_p, inhb_n input     AC coupled                  High-band IF input, 200 ohm differential
sel_lb         input     vddl logic                  High selects the low band
test_en        input     vddl logic                  High connects the injector of the latched band
test_in        input     0 V DC, 0.3 V peak at most  Tester stimulus
gain_hi        input     vddl logic                  High selects 20 dB, low 14 dB
ibias          input     20 uA into the pin          Bias reference current
out            output    follows vdd, untrimmed      Single-ended output to the ADC
============== ========= =========================== ==========================================

3. Operating conditions
=======================

The characteristics of section 4 hold under the following conditions.

===================== ============================================================
Condition             Value
===================== ============================================================
Analog supply vdd     3.0 to 5.0 V
Logic supply vddl     1.62 to 1.98 V
Temperature           -40 to 85 C
ibias                 20 uA into the pin
IF source             200 ohm differential, through 0.5 nF in each leg
test_in source        50 ohm, 0 V DC
Load                  1 kohm in parallel with 3 pF to vss
Control edges         1 ns, from vddl through 50 ohm
===================== ============================================================

4. Electrical characteristics
=============================

The figures below come from the clean-clone run of .ci/run on revision
c4a7f1f (``signoff run signoff/fanif.toml``, 2026-12-21, 8 cores), and the tables
are written from that run's values by ``make datasheet``. In every testbench
the selector is its extracted layout (device and wiring capacitance, no
resistance) and the other leaves are their xschem schematics with junction
areas. Minimum and maximum are taken over the five locked corners (tt at
5.0 V and 27 C; ss at 3.0 V, -40 and 85 C, high resistors and capacitors; ff
at 5.0 V, 85 and -40 C, low resistors and capacitors) and both bands, and
typical is the low band at tt. Mismatch is not included unless the
conditions say so.

The characteristics are given in the table below. Limits are the
specification's or, for the 20 dB setting, the bias and the loops, the
project's own. Rows marked stretch are goals.

.. include:: tables/characteristics.rst

The test-mode gain error is the magnitude of test-mode gain minus mission
gain. The tester isolation steps are those of section 7, run on the
transistors with the injector latched on one band and the other band
selected. HD3 is a stretch goal that is missed in both settings, because the
degenerated pair leaves saturation at the peak of a 1 Vpp output (fanif
design notes, sections 26 and 29).

4.1 The 20 dB setting by corner
-------------------------------

The rows of the 20 dB setting at each corner of the same run are given in
the table below. The step is the 20 dB gain less the 14 dB gain at 50 MHz
in one run of the ac testbench. swing20 is judged at 3.0 V on the slow corners
only, as the 14 dB swing row does.

.. include:: tables/gain20.rst

5. Typical characteristics
==========================

The curves below come from ``make plots`` on the same revision, without
mismatch. Gain against frequency in both settings was taken by the ac
testbench at each corner, the 14 dB curves below the 20 dB ones.

.. image:: fanif_gain.png

The input-referred noise density below was swept by the noise testbench at
each corner, referred to the open-circuit differential source with the source
resistors noiseless. The specification holds it at 50 MHz.

.. image:: fanif_noise.png

Output against input at 20 MHz, low band, tt, is given below for the
transistors (twelve amplitude steps of the model bench) and for the model
fitted at tt on the same steps. Longer sweeps use the model.

.. image:: fanif_compression.png

The band switch-over below was taken by the switch testbench at tt with a
20 MHz tone on the low band and a 30 MHz tone on the high band, both 20 mV
differential, and sel_lb toggled with 1 ns edges. gain_hi falls once at
0.3 us, so the first band's tone steps from 20 dB to 14 dB.

.. image:: fanif_switch.png

6. Band selection
=================

sel_lb high selects the low band and sel_lb low the high band. The
deselected pair's sinks and common-gate line go to vss, and its source nodes
are held at their operating level, so a reselected band needs no slew. The
old band's tone is at least 64 dB below the new band's from 100 ns after the
edge (switch testbench of the run of section 4, extracted selector, every
corner and both supplies), and the new band
settles to 0.1 dB within the switch-over times of section 4. After
power-up the selected band is within 0.5 dB of its AC gain in the power-up
time of section 4, whichever supply comes first, when each supply ramps
over 1 us and the time is counted from the moment the later supply passes
90% of its final value (powerup testbench; ibias ramps with vdd). Under
those ramps the bias core has started before the count begins: with vddl
first, its current is at 90% of its final value 0.44 us before vdd passes
90% (tt, extracted selector, powerup testbench of the clean-clone run of
revision c805216). A faster supply ramp settles later, and the power-up
time of section 4 does not hold for it; the powerup testbench runs 1 us
ramps only.

gain_hi high selects 20 dB and gain_hi low 14 dB. The switch across the
middle units of RS carries only the differential signal current, and the
tails and bias lines do not move on a gain change, so the new gain settles
with the signal path alone, within the gain-change time of section 4 (switch
testbench, gain_hi falling with a 1 ns edge and a 20 MHz tone on the low
band). The switch's gate edge couples into the pair's sources through its
gate capacitance, so out dips by about 0.6 V for about 10 ns after the edge
(tt, make plots run). ADC samples taken within the gain-change time should
be discarded.

7. Test mode and production test
================================

7.1 Test mode
-------------

While test_en is low, fanif_ctrl passes sel_lb to the injector latch. When
test_en rises, the latch holds the band that sel_lb then selects, and the
injector of that band connects test_in to the n-leg source of its pair. sel_lb
can then move with the stimulus on, so that the injector drives the
deselected pair and the isolation of each band can be measured. To change the
latched band, test_en must be taken low first.

The test-mode gain is the output over the test_in amplitude, divided by the
nominal injector ratio, with the IF sources at zero. The nominal ratio is
|Zs|/|Zinj| at 20 MHz, where Zs is the 100 ohm source leg with its 0.5 nF
capacitor (100 - j15.9 ohm) and Zinj the typical injector path (three
res_high_po units and a 1.07 pF MIM, 6579 - j7415 ohm at 27 C, from an AC run
of that path alone on the schematic devices at tt, design notes section 16),
so the ratio is 0.01021 (-39.82 dB). The same nominal ratio holds in the 20 dB
setting, and the test-mode gain predicts the mission gain within the figures
of section 4 in either setting.

7.2 Tester procedure
--------------------

The test sequencer fanif_seq runs the production test. It is clocked by the
ADC's 80 MHz sample clock and reads a 10-bit converter with an input range of
0.5 V to 4.5 V (3.906 mV a code). The tester's stimulus is a 20 MHz tone of
0.25 V peak from 50 ohm on test_in, phase-locked to the clock and switched by
stim_en. The sequencer has the following ports.

============ ========= ====== ===================================================
Port         Direction Width  Function
============ ========= ====== ===================================================
clk          input     1      80 MHz ADC sample clock
rst_n        input     1      Asynchronous reset, active low
start        input     1      High for one cycle or more starts the sequence
adc_code     input     10     ADC code, sampled on the rising edge of clk
sel_lb       output    1      To sel_lb of the IP
test_en      output    1      To test_en of the IP
gain_hi      output    1      To gain_hi of the IP, high in the 20 dB step only
stim_en      output    1      Enables the tester's tone
busy         output    1      High while the sequence runs
done         output    1      High after the last step, until the next start
pass         output    1      High with done when every step passed
step_pass    output    7      One pass bit a step, in the order of the table below
step_code    output    14     Two bits a step: 0 pass, 1 below, 2 above, 3 code at a rail
============ ========= ====== ===================================================

The steps run in the order below, and a seventh result, the gain-step
check, compares the two low-band gain steps after them. Before each step test_en is taken low
and gain_hi set for the step, sel_lb is set to the band to be latched and
test_en is raised again, each move followed by 64 cycles (0.8 us). An
isolation step then moves sel_lb to the other band. Every step waits 256
cycles (3.2 us, ten times the slowest switch-over) before it accumulates. I
and Q are summed from the samples at a quarter of the clock, and the step
compares I^2 + Q^2 with its window.

============= ============== ============ ======= ========= ===============================================
Step          Latched band   Selected     Gain    Samples   Passes when
============= ============== ============ ======= ========= ===============================================
LB gain       low            low          14 dB   10,560    tone of 2.79 to 4.01 codes peak
HB gain       high           high         14 dB   10,560    tone of 2.79 to 4.01 codes peak
LB isolation  low            high         14 dB   66,000    tone at least 40 dB below the LB gain step's
HB isolation  high           low          14 dB   66,000    tone at least 40 dB below the HB gain step's
Output DC     none (off)     low          14 dB   1,024     mean code 100 to 730 (0.89 to 3.35 V)
LB gain 20 dB low            low          20 dB   10,560    tone of 5.20 to 8.11 codes peak
============= ============== ============ ======= ========= ===============================================

A good part must pass at every supply and temperature of section 3, so the
windows are taken from ``make tester`` on revision 7089176. It ran the
testmode testbench in both settings (extracted selector, schematic leaves)
at every crossing of 3.0 and 5.0 V with -40 and 85 C for tt, ss and ff
devices, with the resistors and capacitors that the locked corners pair
with each process, and at tt, 27 C. The test-mode gain read 13.13 to
15.28 dB at 14 dB and 18.43 to 21.49 dB at 20 dB, lowest at ff, 3.0 V,
85 C and highest at ss, 5.0 V, -40 C. The gain windows add 0.3 dB each
side for mismatch and 0.07 codes of margin, five times the noise of a gain
step with the converter's 1 LSB rms of dither (by calculation). In the same
run, 10 mismatch samples at tt moved the gains by 0.17 dB at most. The
windows take the tone at test_in as the source's 0.25 V. The drop across the
50 ohm source into the injector, about 0.3% (0.03 dB), is left out, and it
takes about 0.01 codes of the lower margin.

The gain steps accumulate long enough to resolve the step between them to
about 0.04 dB rms at tt. The gain-step check compares 1024 times the 20 dB
power with 3225 and 4516 times the 14 dB power, which puts its limits at
4.98 and 6.45 dB. Over the same crossings the test-mode step read 5.30 to
6.21 dB. Test mode reads the 14 dB gain 0.04 to 0.51 dB above the mission
gain, and the 20 dB gain between 0.11 dB below and 0.32 dB above it, so the
test-mode step lies 0.12 to 0.36 dB below the mission step (5.66 to
6.32 dB at 20 MHz).
Each limit adds 0.07 dB for mismatch (10 samples at tt moved the step by
0.033 dB at most) and five times the check's noise at the windows' edge
tones (0.049 dB rms low and 0.034 dB rms high).

An isolation step compares its I^2 + Q^2 with that of its band's gain step,
held inside the gain window and shifted right by 8 bits. With 66,000 samples
against 10,560 that is a tone 40 dB lower. The output-DC window holds the
low band's level over the same crossings with 20 mismatch samples at each
(0.955 to 3.175 V, mean codes 117 to 685, in the same run) with 17 codes of
margin below and 45 above. A code of 0 or 1023 in any sample of a step fails
that step with code 3, and the gain-step check with code 3 when either of
its steps hit a rail. A whole sequence takes 167,636 cycles (2.10 ms) in the
Icarus reset testbench of the run of section 4.
step_code is valid while done is high. start is taken as a level, so a
start held high restarts the sequence after done.

In the seq_bench testbench of the run of section 4, the sequencer was
checked in ngspice against the model fitted at tt to the extracted selector
and schematic leaves, with a bench converter that adds seeded Gaussian
dither of 1 LSB rms. A good part passed every step. Parts with 30 dB of
isolation failed both isolation steps and parts with 50 dB passed them, each
with the output DC on a code edge and in mid-code. A part with a dead high
band failed the HB gain step, a part with sel_lb stuck high failed both
isolation steps, and a part with its output below the converter's range
failed every step with code 3. A part whose gain stays at 14 dB failed the
20 dB step and the gain-step check, and a part whose gain stays at 20 dB
failed both 14 dB gain steps and the check. Parts with a test-mode step
0.2 dB outside the check's limits (4.78 and 6.65 dB) failed the check, low
and high, and parts 0.2 dB inside them (5.18 and 6.25 dB) passed it. The
good part also passed every step on the model fitted at ff, 3.0 V, 85 C,
where the test-mode gains and step are lowest.

The routed sequencer's timing below comes from the seq_flow testbench of
the run of section 4. The
stock OpenROAD flow on sky130hd placed and routed the sequencer at 80 MHz,
repairing at ss_n40C_1v60 and ff_n40C_1v95, and each Liberty view below was
timed on the routed layout with its extracted parasitics (maximum RC with
the slow views, minimum with the fast) and a 5% derate.

================== =========== ========== ============================
Liberty view       Setup (ns)  Hold (ns)  Slew, load, fanout faults
================== =========== ========== ============================
ss_n40C_1v60       2.590       0.262      0
ss_100C_1v60       3.449       0.509      0
ff_n40C_1v95       8.561       0.158      0
ff_100C_1v95       8.547       0.172      0
================== =========== ========== ============================

The router's DRC check found no marker and no net breaks the antenna rule.
The design has 341 flip-flops and 2,459 cells other than taps and fill
(2,078 logic gates, 279 repair buffers and 102 clock-tree cells) in a die of
274 um by 274 um at 37% utilisation. The flow took 945 s on two threads in
that run.

8. Output DC level
==================

The output DC level is untrimmed and follows vdd. Its spread over 20 mismatch
samples at each corner, both bands, is given below (outdc testbench, same
run as section 4). The spread of one band is within a few millivolts of the
other's.

The table below gives the spread.

.. include:: tables/output_dc.rst

The level stays at least 0.945 V above vss and 1.83 V below vdd. This
assumes an ADC input range of 0.5 V to vdd - 0.5 V, with half of a 0.8 Vpp
swing on either side of the level (0.9 V from either rail at least).

9. Behavioural model
====================

model/fanif.va is a Verilog-A model for OpenVAF with the IP's pins in the
same order. It is continuous-time, so it runs in AC, noise and transient
analyses. Its equations are as follows.

* Each band's gain, high-pass corner and two poles act on the open-circuit
  differential source voltage at its pins. The IF pins are high-impedance,
  so the fitted high-pass corner holds for the 100 ohm legs and 0.5 nF
  capacitors of section 3 only.
* Each band has a gain and two poles in either setting (gain_lb, fp1_lb and
  fp2_lb at 14 dB, gain20_lb, fp1_20_lb and fp2_20_lb at 20 dB, and the same
  for the high band), chosen by a tanh of gain_hi. The high-pass corner is
  the same in both settings. A pole keeps its 14 dB charge term and scales
  its conductance, so a gain change moves no charge.
* The output is vout_dc + vlim tanh(v/vlim), where v is the sum of both
  bands' filtered signals. The tanh is fitted to the worse band's 1 dB point
  at 14 dB, serves both settings, and does not reproduce HD3.
* A white input noise vn (vn20 at 20 dB) is the larger band's 50 MHz
  density. The model is silent in transient, as ngspice's devices are.
* A deselected band passes its input by rej and a latched injector into
  the deselected pair by iso_lb or iso_hb, each referred to that band's own
  gain.
* The injector latch is a continuous-time state that follows sel_lb while
  test_en is low and holds while it is high. test_in enters the latched
  band's equivalent source through kinj_lb or kinj_hb (kinj20_lb or
  kinj20_hb at 20 dB), a real magnitude at 20 MHz (the injector's phase is
  not modelled). With test_en low, test_in leaks to the output by leak_inj.
* A band change settles through a first-order state of time constant tau_sw
  behind a tanh of sel_lb. A share switch_tail of the new band's gain comes
  through that state and the rest at once.

Supply current and the bias pin are not modelled, and the compression,
isolation and open-injector leak are fitted at 14 dB only. The model bench
fits every parameter to transistor runs at its own corner in every sign-off
run and writes the model card into its run folder. The parameters below
were fitted in the run of section 4 to the extracted selector and the
schematic leaves. Two values separated by a slash are the low and the high
band.

.. include:: tables/model_parameters.rst

The model's agreement with the transistors (extracted selector, schematic
leaves) on the same testbench decks, in the same run, is given below. Only
the 50 MHz gain is a row of the specification (0.3 dB at most), taken as the
worse band of both settings. The others are printed by the model bench
beside it.

.. include:: tables/model_agreement.rst

The input noise and the test-mode gain agree by construction, since vn, vn20
and the injector ratios are taken from the same runs.

10. Layout
==========

The selector (both input pairs, their sinks and switches, and the shared
loads) is drawn by layout/fanif_selector.tcl in Magic with the PDK's device
generators, in a cell of about 97 um by 102 um. The four common-gate devices
form one common-centroid row (A B C D D C B A, so the p and n legs of each
band share a centroid) and the four sinks a second row in the same order.
The four load units sit between a dummy at each end with outp and outn
alternating. Each array has its own 5 V tap ring to the single vss. Every
input bus crosses as many outp strips as outn strips. In
``signoff run signoff/selector.toml`` of the run of section 4, the cell had no
DRC error (without antenna and density rules) and matched its schematic in
LVS. The other leaves are not drawn yet.

.. image:: fanif_selector_layout.png

11. Reference
=============

M. Sakalas, N. Joram, F. Ellinger, "A 1.5-40 GHz frequency modulated
continuous wave radar receiver front-end", International Journal of
Microwave and Wireless Technologies, 2021, sections "General architecture"
and "IF switch and IF amplifier".
