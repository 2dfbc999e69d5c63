# fanif

fanif is the IF selector and ADC driver of a wideband FMCW radar receiver on
SKY130. It takes the low-band or the high-band mixer output (10 to 100 MHz),
amplifies it by 14 dB or 20 dB with a flat response, and drives one single-ended ADC
input loaded with 1 kohm in parallel with 3 pF. An RC test injector lets the
production tester prove both paths without an RF source. The IP runs from
3.0 to 5.0 V over -40 to 85 C, with a 1.8 V +-10% logic supply.

## 1. Design

Each band enters a common-gate differential pair whose sources have their own
NMOS sinks. Both pairs share one pair of res_high_po loads, and a band is
selected by its bias alone: the deselected pair's sink gates and common-gate
line go to vss, and its source nodes are held at their operating level, so no
switch sits in series with the signal. A source-degenerated pair in isolated
p-wells converts the shared drains to one output, and a follower in an
isolated p-well drives the ADC.

The gain is set in the degeneration of that pair. RS is made of equal
res_high_po units, and in the 20 dB setting a wide 5 V NMOS switch shunts its
middle units. Both of the switch's terminals sit at the pair's source common
mode and carry only the differential signal current, so the switch adds no
capacitance to the common-gate drains, and the tails and bias lines do not
move on a gain change. gain_hi reaches the switch through its own level
shifter.

The sinks and tails are biased from a constant-gm core whose resistor is
made of the loads' res_high_po unit, so 1/gm of both pairs follows the
resistors and the gain is close to a resistor ratio. The degenerated pair's
tail line takes half of its typical current from the core and half from
ibias. A pure constant-gm current grows as 1/(mu R^2), and at 3.0 V and
85 C with low resistors its drops left the tails in triode and the output
below its DC window (design notes, sections 18 and 27). The bench current
ibias also starts the core and sets the follower current and the cascode
biases. vcg and vbn are driven by unity-gain buffers, so a band change does
not pull them.

In test mode, test_in drives the n-leg source node of the latched band
through three res_high_po units (6.6 kohm), a 1.07 pF MIM capacitor and an
NMOS switch at the pair end, about 9.9 kohm in all at 20 MHz. The MIM carries
about half of that impedance. Its corner moves against the poly's, and it has
no temperature coefficient, so the injector ratio spreads far less over the
corners than a resistor's (fanif design notes, section 16). The MIM also keeps
a 0 V test_in from drawing DC from the source node, and the deselected
injector's switch is open.

```
 inlb_p/n --> CG pair LB --+                                  +----------+
   (0.5 nF off-chip)  sinks|  shared RL --> degenerated pair-->| follower |--> out
 inhb_p/n --> CG pair HB --+                  RD / RS, tails   +----------+   1 kohm || 3 pF
                 ^    ^
 test_in --> injector: R + MIM into the n leg of each pair, switched at the pair end
 sel_lb, test_en (vddl) --> decode, injector latch --> level shifters --> switches
 ibias (20 uA) --> constant-gm core and ibias mirrors, buffers --> vbn, vcg, vsrc, vtail, vfol
```

The selector is drawn in Magic by layout/fanif_selector.tcl with the PDK's
device generators. The four common-gate devices form one common-centroid row
(A B C D D C B A, so the p and n legs of each band share a centroid), the four
sinks form a second row in the same order, and the four load units sit
between a dummy at each end with outp and outn alternating. Each array has
its own 5 V tap ring to the single vss. The drain buses run in the top half of
the common-gate row, and the source buses in its bottom half behind a vss
shield, so every input bus crosses as many outp strips as outn strips.
doc/fanif_selector_layout.png shows the drawn cell (about 97 um by 102 um).

A Verilog-A model (model/fanif.va, compiled by OpenVAF) stands in for the
transistors in records too long for CI and in the sequencer's testbench. Each
band has a gain and two poles in each gain setting, a high-pass corner, a
tanh compression and a white input noise, and gain_hi chooses the setting
through a tanh. The test path is gated by test_en and by a continuous-time copy
of the injector latch, and the model also carries the off-channel leak, the
isolation of a latched injector into the deselected pair, the open-injector
leak and the band-change settling. The model bench fits every parameter to
transistor runs at its own corner in every sign-off run, and compares the
model's 50 MHz gain with the transistors'.

The test sequencer fanif_seq (rtl/fanif_seq.sv) runs the production test
from the ADC's 80 MHz sample clock. It proves the low-band and high-band
gains in test mode, the isolation of each band with its injector latched and
the other band selected, the untrimmed output DC level and the low-band gain
in the 20 dB setting, checks the step between the two low-band gains against
4.98 to 6.45 dB, and gives a pass bit and a two-bit code for each step. Its
windows take in a good part at every supply and temperature (`make tester`). The tone on test_in is 20 MHz, a
quarter of the clock, so I and Q are accumulated with additions only. The
sequencer is checked against the model in ngspice through d_cosim and
Verilator, passes a reset test in Icarus, and is taken through the stock
OpenROAD flow on sky130hd. doc/datasheet.rst is the datasheet.

## 2. Ports

The IP has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 5.0 V | Analog supply |
| vddl | supply | 1.8 V +-10% | Logic supply of the control inputs |
| vss | ground | 0 V | Ground and substrate |
| inlb_p, inlb_n | input | AC coupled | Low-band IF input, 200 ohm differential source |
| inhb_p, inhb_n | input | AC coupled | High-band IF input, 200 ohm differential source |
| sel_lb | input | vddl logic | High selects the low band |
| test_en | input | vddl logic | High connects the injector of the band that sel_lb held when test_en rose |
| test_in | input | 0 V DC, 0.3 V peak at most | Tester stimulus |
| gain_hi | input | vddl logic | High selects 20 dB, low 14 dB |
| ibias | input | 20 uA into the pin | Bench bias current |
| out | output | DC level follows vdd, untrimmed | Single-ended output to the ADC |

## 3. Results

The figures below come from one clean-clone run of .ci/run on revision
c4a7f1f (2026-12-21, 8 cores, empty HOME), which runs `make check`:
`signoff run signoff/fanif.toml` and `signoff run signoff/selector.toml`. In
every bench of signoff/fanif.toml the selector is its extracted layout
(device and wiring capacitance, no resistance) and the other leaves are their
xschem schematics with junction areas; the top netlist keeps estimated loads
for the pads and ESD only. signoff prints such a mixed netlist as "on the
schematic", and names the leaves that stay schematic. Each row runs at the
five locked corners (tt; ss at 3.0 V, -40 C and 85 C with high resistors and
capacitors; ff at 5.0 V, 85 C and -40 C with low ones) unless its line says
otherwise. Worst is over corners, bands and samples. Rows without a setting
are in the 14 dB setting.

| Row | Limit | Worst, extracted selector | Where | Other corners |
|---|---|---|---|---|
| Gain at 50 MHz, either band | 12 to 16 dB | 13.16 dB | ff_hot | up to 14.57 dB (ss_cold), 14.01 dB at tt |
| Gain at 50 MHz, 20 mismatch samples at ss_cold and ff_hot | 12 to 16 dB | 13.05 dB | ff_hot, sample 17 | up to 14.73 dB (ss_cold) |
| Gain at 50 MHz, 20 dB setting | 18 to 22 dB | 19.02 dB | ff_hot | up to 20.79 dB (ss_cold), 20.01 dB at tt |
| Gain step, 20 dB less 14 dB at 50 MHz, one run | 5.7 to 6.3 dB | 6.21 dB | ss_cold | 5.80 dB (ss_hot), 6.00 dB at tt |
| Band switching, gain error from 14 dB, 3.0 and 5.0 V | 2 dB at most | 1.38 dB | ff_hot, 3.0 V | 0.09 dB at tt |
| Flatness, 10 to 100 MHz | 1 dB at most | 0.47 dB | ss_hot | 0.38 dB at tt |
| Flatness, 10 to 100 MHz, 20 dB setting | 1 dB at most | 0.87 dB | ss_hot | 0.71 dB at tt |
| Off-channel rejection at 50 MHz | 40 dB at least | 58.91 dB | ss_hot, high band | 61.33 dB at tt |
| Off-channel rejection at 50 MHz, 20 dB setting | 40 dB at least | 59.16 dB | ss_hot, high band | 60.92 dB at tt |
| Input-referred noise at 50 MHz | 6 nV/rtHz at most | 3.89 nV/rtHz | ff_hot | 3.53 nV/rtHz at tt |
| Input-referred noise at 50 MHz, 20 dB setting | 6 nV/rtHz at most | 3.25 nV/rtHz | ff_hot | 2.91 nV/rtHz at tt |
| Output swing at 1 dB compression, 3.0 V, ss_cold and ss_hot | 0.8 Vpp at least | 1.12 Vpp | ss_cold | 1.23 Vpp (ss_hot) |
| Output swing at 1 dB compression, 20 dB setting, same corners | 0.8 Vpp at least | 1.19 Vpp | ss_cold | 1.32 Vpp (ss_hot) |
| Swing check, 20 mismatch samples, ss_cold | 0.8 Vpp at least | 0.852 Vpp | sample 20, low band | |
| Test-mode gain against mission-mode gain | 1.5 dB at most | 0.440 dB | ss_cold | 0.035 dB (ff_hot) to 0.310 dB (tt) |
| Test-mode gain against mission-mode gain, 20 dB setting | 1.5 dB at most | 0.319 dB | ss_cold | 0.035 dB (ss_hot) to 0.182 dB (tt) |
| Test-mode band difference error | 0.3 dB at most | 2e-4 dB | ff_hot | |
| Test-mode band difference error, 10 mismatch samples at tt | 0.3 dB at most | 0.022 dB | sample 3 | |
| Deselected pair's gate-source voltage in test mode | 0.49 V at most | -0.36 V | ss_cold | |
| Supply current, 5.0 V, 27 C, either setting | 15 mA at most | 8.93 mA | tt | |
| Power-up settling, either supply first, 1 us supply ramps, from 90% of the later supply | 5 us at most | 0.43 us | ss_hot | 0.2 us at tt |
| Tester isolation steps, 20 MHz, in the sequencer's order | 40 dB at least | 67.11 dB | ss_hot, low band | 72.49 dB at tt |
| Sink mirror ratio | 9.7 to 10.3 | 10.15 | ff_cold | 10.04 (ss_hot) |
| Bias core, mirror and buffer devices, Vds less Vdsat | 0.15 V at least | 0.167 V | ss_hot | 0.186 V at tt |
| Signal-path devices, Vds less Vdsat | 0.1 V at least | 0.195 V | ss_cold | 0.32 V at tt |
| Bias loops' phase margin at the last 0 dB crossing | 60 deg at least | 78.2 deg | ff_hot, vcg buffer | 79.8 deg at tt |
| Output DC level above vss, 20 mismatch samples, both bands | 0.9 V at least | 0.945 V | ss_hot, sample 18 | |
| Output DC level below vdd, 20 mismatch samples, both bands | 0.9 V at least | 1.83 V | ff_cold, sample 10 | |
| HD3 at 1 Vpp, 5.0 V (stretch) | -50 dBc at most | -33.68 dBc, missed | ss_cold, high band | -41.06 dBc (ff_hot), -36.09 dBc at tt |
| Band switch-over to 0.1 dB (stretch) | 200 ns at most | 165 ns | ss_hot | 125 ns (ff_hot), 130 ns at tt |
| Gain change, 20 to 14 dB, to 0.1 dB (stretch) | 200 ns at most | 120 ns | ss_hot | 100 ns (ff_cold), 110 ns at tt |
| Model against the transistors, 50 MHz gain, worse band of both settings | 0.3 dB at most | 0.055 dB | ss_hot | 0.004 dB at tt |
| Model gain fitted at 50 MHz, either band | 12 to 16 dB | 13.17 dB | ff_hot | up to 14.59 dB (ss_cold) |
| Model gain fitted at 50 MHz, 20 dB setting | 18 to 22 dB | 19.03 dB | ff_hot | up to 20.81 dB (ss_cold) |
| Sequencer bench around the model, wrong verdicts | 0 | 0 | tt | 14 parts |
| Sequencer bench, good part, model fitted at ff, 3.0 V, 85 C, wrong verdicts | 0 | 0 | ff_hot at 3.0 V | |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | | |
| Sequencer setup slack, routed, 5% derate | 0 ns at least | 2.590 ns | ss, -40 C, 1.60 V | |
| Sequencer hold slack, routed, 5% derate | 0 ns at least | 0.158 ns | ff, -40 C, 1.95 V | |
| Sequencer routing, DRC and antenna faults, slew, load and fanout | 0 | 0 | | |

Every row is met, and both configurations end SIGNOFF PASS. The five
planted faults each made their row fail, as they must: both_bands, the
degeneration fault twice (once for gain_lb and once for the model's fitted
gain), gain_shift (the gain_hi level shifter's outputs swapped, step_lb read
-6.21 to -5.80 dB) and the swapped band of the sequencer. The rows of the
20 dB setting are the project's own, as are the bias margin, headroom,
phase-margin, isolation, mirror, output DC, off-pair, mismatch-gain and
fitted-gain rows. The missed HD3 stretch row and the misses at crossed
corners (below) gate nothing and are listed in signoff/pending, which
.ci/run prints. The sign-off took 2749 s for signoff/fanif.toml (2017 s for
the rows and 730 s for the faults) and 18 s for signoff/selector.toml, and
the whole .ci/run 2806 s (47 minutes), against 2639 s and 45 minutes for
revision A. The model bench took 175 to 217 s a corner in that run. A
clean-clone run of revision c805216, which differs only in documents and
tests, gave the same values but took 3199 s for signoff/fanif.toml (2250 s
for the rows and 947 s for the faults) and 3274 s for the whole .ci/run,
over that budget. In it the degeneration_model fault's model runs took 190
to 415 s a corner against 186 to 215 s in the rows, while the sequencer
fault ran beside them. A clean-clone run of revision 53446c0, which differs
from c805216 in documents and their table generator only, gave the same
datasheet tables and took 2728 s for signoff/fanif.toml (1928 s for the
rows and 799 s for the faults), 21 s for signoff/selector.toml and 2793 s
for the whole .ci/run. The model rows compare the Verilog-A model with the
same circuit (extracted selector, schematic leaves) at each corner. The sequencer rows judge its RTL in
Icarus, its routed layout with OpenRCX parasitics, and its ngspice bench
around the model fitted at tt, and a good part around the model fitted at
ff, 3.0 V, 85 C. doc/datasheet.rst gives the figures of this run by corner,
the model's parameters and the tester's procedure.

The third harmonic of each stage in the same run (low band, 5.0 V, dBc) is
given below. The degenerated pair sets the figure, and design note 26
records three attempts on it with the analysis that bounds them. `make
hd3_20` prints the same figures in the 20 dB setting (design note 29).

| Corner | Common-gate drains, differential | Pair's drain | out |
|---|---|---|---|
| tt | -53.98 | -36.15 | -36.09 |
| ss_cold | -47.64 | -33.72 | -33.69 |
| ss_hot | -53.94 | -36.19 | -36.13 |
| ff_hot | -63.64 | -41.17 | -41.06 |
| ff_cold | -53.01 | -35.53 | -35.49 |

The supply rejection is printed by the psrr bench and judged by no row. The
gain from 1 V of AC on vdd to out, low band, in the same run, is given
below. The output is one drain of the degenerated pair, whose loads return
to vdd, so supply ripple reaches out almost unattenuated, about 15 dB below
the signal gain. 10 mVpp of ripple at 10 MHz gives about 9 mVpp at out. A
regulated rail for the pair's loads is left for a later revision. The high
band reads within 0.005 dB of these figures.

| Corner | 1 MHz (dB) | 10 MHz (dB) | 50 MHz (dB) |
|---|---|---|---|
| tt | -0.76 | -0.91 | -1.57 |
| ss_cold | -0.94 | -1.08 | -1.67 |
| ss_hot | -1.35 | -1.39 | -2.07 |
| ff_hot | -0.79 | -0.96 | -1.53 |
| ff_cold | -0.68 | -0.92 | -1.42 |

The untrimmed output DC level over 20 mismatch samples, from the same run
(outdc bench, extracted selector, both bands), is given in the datasheet,
section 8. It reads 0.945 V above vss at least (ss_hot) and 1.83 V below vdd
at least (ff_cold). The rows hold it 0.9 V inside either rail, which assumes
an ADC that takes 0.5 V to vdd - 0.5 V plus half of the 0.8 Vpp swing on
either side.

The selector's own sign-off, signoff/selector.toml, checks its layout alone:
DRC (the PDK's KLayout deck and Magic's rules) with no error, LVS against its
schematic netlist with a match, the planted fault layout_drop_rl (which fails
LVS, as it must), and the selector bench at the five corners without
mismatch. DRC ran without antenna rules, and without density rules, which
signoff runs only on cells marked for them. The selector bench holds vcg and
vsrc at their tt levels and feeds vbn from a diode at a fixed current, so its
gain does not track the corners as the constant-gm core makes it do in the
whole circuit. Its bias is set to the present sink diode (one sink finger
at 95 uA). In the run above it read a rejection at 50 MHz at the common-gate
drains of 59.37 dB at worst (ss_hot) against 50 dB. The same bench on the
selector's schematic netlist, run once when the layout landed, read
134.9 dB at tt, because every leakage path through the off pair is common to
both legs on the schematic. On the extracted selector each common-gate
device's own drain-to-source strip capacitance sets the figure (about 27 fF
from each input to its own drain against 4.4 fF to the other drain).

The short benches (ac, testmode, switch, powerup, mirror, outdc, noise, hd3
and headroom) were also run outside CI, without mismatch and with the
selector extracted, at eighteen corners that cross the locked ones, by `make
crossed` on revision c2bb900, the circuit of this run before the gain switch
was added (design notes, sections 25 and 27). They have not been run again
since, and the 20 dB setting has not been run at crossed corners. Every row
held there except these. At 3.0 V, 85 C with ss
devices, low resistors and high capacitors the test-mode error reads
2.24 dB against 1.5 dB. One testmode run at that corner on revision 00da62d,
with the gain switch, read 2.31 dB at 14 dB and 1.76 dB at 20 dB. At 3.0 V, 85 C with ss devices and low resistors the
tails keep 0.032 V above their saturation voltage against 0.1 V, and the
switch-over (a stretch row) takes 245 ns. At the hot, low-resistor corners
at 3.0 V the vcg replica cascode M24 leaves saturation (-0.34 V with ss
devices, -0.24 V with ff), and at 3.0 V, -40 C with ss devices and low
resistors the vbn buffer tail M47 keeps 0.11 V, against the 0.15 V that
bias_margin holds at the locked corners. The HD3 stretch row is missed at
every crossed corner as at the locked ones. The output DC level is 1.005 V
or more at every crossed corner. These misses are listed in signoff/pending.

## 4. Building and testing

The project needs `signoff`, the machine's tested sign-off command, which
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, signoff/pending. The project also needs xschem,
Magic, ngspice, OpenVAF, Verilator, a C++ compiler, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, GNU make and Python 3 with
numpy, scipy and pytest (installed by .ci/run into build/venv). The layout
picture needs a Python with KLayout's module, named by PYTHON_EXE, and the
datasheet's plots need matplotlib.

| Command | Does |
|---|---|
| `make` | Netlists the xschem leaves into build/netlist, then runs the switch testbench at tt |
| `make layout` | Draws the selector in Magic into build/layout/fanif_selector.gds |
| `make layout-png` | Redraws doc/fanif_selector_layout.png from that GDS |
| `make plots` | Runs the ac and noise benches at the five corners and the switch and model benches at tt, then redraws the datasheet's plots in doc/ |
| `make check` | The test command: pytest on the measurement scripts, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make crossed` | Runs the short benches at eighteen corners that cross the locked ones, outside CI, and writes their table into the design notes (BENCHES, CORNERS and JOBS narrow it) |
| `make hd3_20` | Runs the hd3 bench with gain_hi high at the five corners, outside CI, into build/hd3_20 |
| `make tester` | Runs the testmode and outdc benches at every crossing of 3.0 and 5.0 V with -40 and 85 C for tt, ss and ff, outside CI, and reports the sequencer windows that take them in; it fails if the sequencer's own constants do not (JOBS) |
| `make datasheet` | Writes the datasheet's tables in doc/tables from the values of a finished sign-off run (RUN_DIR, and RUN to name it) |

.ci/run installs what it uses, then runs `make check` from a clean netlist
build.

## 5. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, one block a file |
| netlist/fanif.spice | Top level with the estimated wire loads |
| layout/ | Magic Tcl script of the selector layout |
| model/ | Verilog-A model of the IP |
| rtl/ | SystemVerilog test sequencer |
| flow/ | OpenROAD flow script, settings and constraints of the sequencer |
| scripts/ | Scripts that draw the layout picture and the datasheet's plots and write its tables |
| benches/ | ngspice testbenches, one for each row group; benches/model holds the model bench's decks, benches/loops the loops bench's deck, benches/seq the sequencer's cosimulation deck, its wrapper and its reset test |
| fanif_meas/ | Measurement scripts that the testbenches call after ngspice, the model fit, the loops bench and the sequencer bench |
| tests/ | pytest tests of the measurement scripts, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Datasheet with its plots and generated tables (doc/tables), design review, design notes and the selector layout picture |

## 6. Reference

M. Sakalas, N. Joram, F. Ellinger, "A 1.5-40 GHz frequency modulated
continuous wave radar receiver front-end", International Journal of Microwave
and Wireless Technologies, 2021, sections "General architecture" and "IF
switch and IF amplifier".
