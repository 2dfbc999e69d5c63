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
follower in an isolated p-well drives the ADC. The sinks and tails are biased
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
    ibias (20 uA) --> constant-gm core, cascoded mirrors --> vbn, vcg, vsrc, vtail, vfol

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

The figures below come from one ``make check`` of revision 8936720
(``signoff run signoff/fanif.toml``, 2026-12-20, 8 cores, 942 s). In every bench the selector is
its extracted layout (device and wiring capacitance, no resistance) and the
other leaves are their xschem schematics with junction areas. Minimum and
maximum are taken over the five locked corners (tt at 5.0 V and 27 C; ss at
3.0 V, -40 and 85 C, high resistors and capacitors; ff at 5.0 V, 85 and
-40 C, low resistors and capacitors) and both bands, and typical is tt.
Mismatch is not included unless the conditions say so.

The characteristics are given in the table below. Limits are the
specification's, and rows marked stretch are goals that are not yet met.

========================================== =========================== ===== ===== ===== ======= ============
Parameter                                  Conditions                  Min   Typ   Max   Unit    Limit
========================================== =========================== ===== ===== ===== ======= ============
Gain, either band                          50 MHz                      13.15 14.01 14.39 dB      12 to 16
Gain, 20 mismatch samples                  50 MHz, ss_cold and ff_hot  13.04       14.60 dB      12 to 16
Deviation from the 50 MHz gain             10 to 100 MHz               0.26  0.34  0.43  dB      1 at most
Off-channel rejection                      50 MHz                      59.25 60.45 61.81 dB      40 at least
Input-referred noise, amplifier alone      50 MHz                      2.87  3.26  3.65  nV/rtHz 6 at most
Output swing at 1 dB compression           20 MHz, 3.0 V, ss           1.11        1.26  Vpp     0.8 at least
Output at the 1 dB compressed input level  20 MHz, ss_cold, 20 samples 0.848       0.861 Vpp     0.8 at least
HD3 at 1 Vpp output (stretch)              20 MHz, 5.0 V               -37.5 -37.5 -33.1 dBc     -50 at most
Test-mode gain error                       20 MHz                      0.037 0.144 0.251 dB      1.5 at most
Test-mode band difference error            20 MHz                            1e-6  1e-4  dB      0.3 at most
Test-mode band difference error            20 MHz, tt, 10 samples      0.002       0.036 dB      0.3 at most
Tester isolation steps                     20 MHz                      56.2  61.3  67.4  dB      40 at least
Gain error after a band switch, from 14 dB 3.0 and 5.0 V               0.13  0.13  0.90  dB      2 at most
Band switch-over to 0.1 dB (stretch)                                   220   260   325   ns      200 at most
Old band's tone against the new band's     100 to 500 ns after edge                -64.1 dB
Power-up settling, either supply first                                 0.35  0.55  1.26  us      5 at most
Supply current                             5.0 V, 27 C, tt                   8.56        mA      15 at most
Output DC level                            20 samples, section 8       0.985 3.03  3.25  V
Sink mirror ratio                                                      10.04 10.09 10.15         9.7 to 10.3
========================================== =========================== ===== ===== ===== ======= ============

Gain, flatness and noise are equal in both bands to within 0.01 dB. The
high band's rejection is 0.3 to 0.4 dB below the low band's. The test-mode gain error is the magnitude of test-mode gain minus
mission gain. The tester isolation steps are those of section 7, run on the
transistors with the injector latched on one band and the other band
selected. The HD3 and switch-over goals are missed. At 1 Vpp the
degenerated pair swings a large share of its tail current, which sets HD3,
and the new band settles with the vcg and vbn lines after they give charge
to the gate lines.

5. Typical characteristics
==========================

The curves below come from ``make plots`` on the same revision, without
mismatch. Gain against frequency was taken by the ac testbench at each
corner.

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
differential, and sel_lb toggled with 1 ns edges.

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
time of section 4, whichever supply comes first.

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
so the ratio is 0.01021 (-39.82 dB). The test-mode gain predicts the mission gain within
the figure of section 4.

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
stim_en      output    1      Enables the tester's tone
busy         output    1      High while the sequence runs
done         output    1      High after the last step, until the next start
pass         output    1      High with done when every step passed
step_pass    output    5      One pass bit a step, in the order of the table below
step_code    output    10     Two bits a step: 0 pass, 1 below, 2 above, 3 code at a rail
============ ========= ====== ===================================================

The steps run in the order below. Before each step test_en is taken low,
sel_lb is set to the band to be latched and test_en is raised again, each
move followed by 64 cycles (0.8 us). An isolation step then moves sel_lb to
the other band. Every step waits 256 cycles (3.2 us, ten times the slowest
switch-over) before it accumulates. I and Q are summed from the samples at
a quarter of the clock, and the step compares I^2 + Q^2 with its window.

============= ============== ============ ========= ===============================================
Step          Latched band   Selected     Samples   Passes when
============= ============== ============ ========= ===============================================
LB gain       low            low          660       tone of 2.56 to 3.98 codes peak
HB gain       high           high         660       tone of 2.56 to 3.98 codes peak
LB isolation  low            high         66,000    tone at least 40 dB below the LB gain step's
HB isolation  high           low          66,000    tone at least 40 dB below the HB gain step's
Output DC     none (off)     low          1,024     mean code 100 to 730 (0.89 to 3.35 V)
============= ============== ============ ========= ===============================================

The gain window holds a test-mode gain of 12.80 to 15.04 dB (13.10 to
14.74 dB over the five corners without mismatch in the testmode testbench of
the run of section 4, extracted selector, and 0.3 dB each side for
mismatch), widened by 0.29 codes each side. That margin is five times the
noise of a gain step with the converter's 1 LSB rms of dither, by
calculation. The isolation steps take
exactly 100 times the gain steps' samples, so a tone 40 dB down gives the
same I^2 + Q^2 as the gain step. The output-DC window holds the spread of
section 8 with about 25 codes of margin on either side. A code of 0 or 1023
in any sample of a step fails that step with code 3. A whole sequence takes
136,729 cycles (1.71 ms) in the Icarus reset testbench of the run of
section 4. step_code is valid while done is high. start is
taken as a level, so a start held high restarts the sequence after done.

In the seq_bench testbench of the run of section 4, the sequencer was
checked in ngspice against the model fitted at tt to the extracted selector
and schematic leaves, with a bench converter that adds seeded Gaussian dither of 1 LSB rms. A good part
passed every step. Parts with 30 dB of isolation failed both isolation
steps and parts with 50 dB passed them, each with the output DC on a code
edge and in mid-code. A part with a dead high band failed the HB gain step,
a part with sel_lb stuck high failed both isolation steps, and a part with
its output below the converter's range failed every step with code 3.

The routed sequencer's timing below comes from the seq_flow testbench of
the run of section 4. The
stock OpenROAD flow on sky130hd placed and routed the sequencer at 80 MHz,
repairing at ss_n40C_1v60 and ff_n40C_1v95, and each Liberty view below was
timed on the routed layout with its extracted parasitics (maximum RC with
the slow views, minimum with the fast) and a 5% derate.

================== =========== ========== ============================
Liberty view       Setup (ns)  Hold (ns)  Slew, load, fanout faults
================== =========== ========== ============================
ss_n40C_1v60       3.778       0.328      0
ss_100C_1v60       4.712       0.531      0
ff_n40C_1v95       8.619       0.120      0
ff_100C_1v95       8.599       0.134      0
================== =========== ========== ============================

The router's DRC check found no marker and no net breaks the antenna rule.
The design has 265 flip-flops and 2,087 cells other than taps and fill
(1,492 logic gates, 204 repair buffers and 75 clock-tree cells) in a die of
236 um by 236 um at 30% utilisation. The flow took 342 s on one thread in
that run.

8. Output DC level
==================

The output DC level is untrimmed and follows vdd. Its spread over 20 mismatch
samples at each corner, both bands, is given below (outdc testbench, same
run as section 4). The spread of one band is within a few millivolts of the
other's.

The table below gives the spread.

================ ============ ========== ============ ============ ============
Corner           Mean (V)     Sigma (mV) Least (V)    Most (V)     Below vdd (V)
================ ============ ========== ============ ============ ============
tt, 5.0 V        3.032        19.5       2.991        3.079        1.92 to 2.01
ss_cold, 3.0 V   1.343        16.5       1.307        1.380        1.62 to 1.69
ss_hot, 3.0 V    1.025        18.4       0.985        1.071        1.93 to 2.01
ff_hot, 5.0 V    2.679        24.2       2.629        2.740        2.26 to 2.37
ff_cold, 5.0 V   3.206        18.8       3.167        3.250        1.75 to 1.83
================ ============ ========== ============ ============ ============

The level stays at least 0.985 V above vss and 1.62 V below vdd. This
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
* The output is vout_dc + vlim tanh(v/vlim), where v is the sum of both
  bands' filtered signals. The tanh is fitted to the worse band's 1 dB point
  and does not reproduce HD3.
* A white input noise vn is the larger band's 50 MHz density. The model is
  silent in transient, as ngspice's devices are.
* A deselected band passes its input by rej and a latched injector into
  the deselected pair by iso_lb or iso_hb, each referred to that band's own
  gain.
* The injector latch is a continuous-time state that follows sel_lb while
  test_en is low and holds while it is high. test_in enters the latched
  band's equivalent source through kinj_lb or kinj_hb, a real magnitude at
  20 MHz (the injector's phase is not modelled). With test_en low, test_in
  leaks to the output by leak_inj.
* A band change settles through a first-order state of time constant tau_sw
  behind a tanh of sel_lb. A share switch_tail of the new band's gain comes
  through that state and the rest at once.

Supply current and the bias pin are not modelled. The model bench fits every
parameter to transistor runs at its own corner in every sign-off run and
writes the model card into its run folder. The parameters below were fitted
in the run of section 4 to the extracted selector and the schematic leaves.

=============================== ========= ========= ========= ========= =========
Parameter                       tt        ss_cold   ss_hot    ff_hot    ff_cold
=============================== ========= ========= ========= ========= =========
gain_lb, gain_hb (V/V)          5.093     5.347     5.212     4.610     4.696
fhp_lb, fhp_hb (MHz)            1.73      1.64      1.58      1.81      1.88
fp1 (MHz)                       412       372       321       445       370
fp2 (MHz)                       412       372       321       445       729
vlim (V)                        0.999     0.871     0.991     0.898     0.986
vn (nV/rtHz)                    3.26      2.87      3.59      3.65      2.93
vout_dc (V)                     3.030     1.342     1.023     2.678     3.204
rej (dB)                        -60.5     -59.7     -59.3     -61.0     -61.5
kinj_lb                         0.01039   0.01049   0.01016   0.01007   0.01028
kinj_hb                         0.01040   0.01051   0.01018   0.01008   0.01028
iso_lb (dB)                     -65.1     -70.5     -70.2     -59.7     -60.9
iso_hb (dB)                     -62.9     -65.8     -65.5     -59.0     -60.0
leak_inj (dB)                   -105.2    -107.6    -98.3     -100.3    -103.1
tau_sw (ns)                     71.5      77.5      73.7      57.3      61.6
switch_tail                     0.32      0.60      0.47      0.31      0.27
=============================== ========= ========= ========= ========= =========

The poles are equal in both bands to within 0.1%. The model's agreement with
the transistors (extracted selector, schematic leaves) on the same testbench
decks, in the same run, is given below. Only the 50 MHz
gain is a row of the specification (0.3 dB at most). The others are printed
by the model bench beside it.

=============================== ========= ========= ========= ========= =========
Agreement                       tt        ss_cold   ss_hot    ff_hot    ff_cold
=============================== ========= ========= ========= ========= =========
50 MHz gain (dB)                0.0006    0.010     0.050     0.0064    0.0025
Flatness, 10 to 100 MHz (dB)    0.029     0.033     0.076     0.013     0.011
Output at 1 dB compression (dB) 0.037     0.039     0.037     0.036     0.036
Input noise (nV/rtHz)           0.0004    0.0003    0.0004    0.0004    0.0003
Test-mode gain (dB)             0.0003    0.0004    0.0003    0.0003    0.0003
Isolation step (dB)             0.15      0.31      0.32      0.08      0.08
Switch-over to 0.1 dB (ns)      15        10        10        10        15
=============================== ========= ========= ========= ========= =========

The model bench took 72 to 79 s a corner in that run, by the times of its
run folders. The input noise and the test-mode gain agree by construction, since vn and
kinj are taken from the same runs.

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
