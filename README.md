# fanif

fanif is the IF selector and ADC driver of a wideband FMCW radar receiver on
SKY130. It takes the low-band or the high-band mixer output (10 to 100 MHz),
amplifies it by 14 dB with a flat response, and drives one single-ended ADC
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

The sinks and tails are biased from a constant-gm core whose resistor is the
same res_high_po unit as the loads, so 1/gm of both pairs follows the
resistors and the gain is close to a resistor ratio. The bench current ibias
starts the core and sets the follower current and the cascode biases.

In test mode, test_in drives the n-leg source node of the latched band
through three res_high_po units (6.6 kohm), a 1.07 pF MIM capacitor and an
NMOS switch at the pair end, about 9.9 kohm in all at 20 MHz. The MIM carries
about half of that impedance. Its corner moves against the poly's, and it has
no temperature coefficient, so the injector ratio spreads far less over the
corners than a resistor's (fanif design notes, section 13). The MIM also keeps
a 0 V test_in from drawing DC from the source node, and the deselected
injector's switch is open.

```
 inlb_p/n --> CG pair LB --+                                  +----------+
   (0.5 nF off-chip)  sinks|  shared RL --> degenerated pair-->| follower |--> out
 inhb_p/n --> CG pair HB --+                  RD / RS, tails   +----------+   1 kohm || 3 pF
                 ^    ^
 test_in --> injector: R + MIM into the n leg of each pair, switched at the pair end
 sel_lb, test_en (vddl) --> decode, injector latch --> level shifters --> switches
 ibias (20 uA) --> constant-gm core, cascoded mirrors --> vbn, vcg, vsrc, vtail, vfol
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
| ibias | input | 20 uA into the pin | Bench bias current |
| out | output | DC level follows vdd, untrimmed | Single-ended output to the ADC |

## 3. Results

The figures below are the worst over the rows' corners and samples, from
`signoff run signoff/fanif.toml` as .ci/run ran it on the revision before the
selector layout. Every one comes from the schematic (xschem netlists of the
leaves with estimated wire loads). Since the selector layout, every bench of
signoff/fanif.toml simulates the extracted selector, and the table has not
been renewed by a whole run.

| Row | Limit | Worst, schematic | Where |
|---|---|---|---|
| Gain at 50 MHz, either band | 12 to 16 dB | 13.50 to 14.39 dB | ff_hot, ss_cold |
| Gain at 50 MHz, 20 mismatch samples | 12 to 16 dB | 13.35 to 14.64 dB | ff_hot, ss_cold |
| Band switching, gain error from 14 dB, 3.0 and 5.0 V | 2 dB at most | 0.71 dB | ss_hot, 5.0 V |
| Flatness, 10 to 100 MHz | 1 dB at most | 0.34 dB | ss_hot |
| Off-channel rejection at 50 MHz | 40 dB at least | 124.9 dB | ss_hot |
| Input-referred noise at 50 MHz | 6 nV/rtHz at most | 3.63 nV/rtHz | ff_hot |
| Output swing at 1 dB compression, 3.0 V | 0.8 Vpp at least | 1.11 Vpp | ss_cold |
| Swing check, 20 mismatch samples, ss_cold | 0.8 Vpp at least | 0.84 Vpp | sample 13 |
| Test-mode gain against mission-mode gain | 1.5 dB at most | 1.17 dB | ff_hot |
| Test-mode band difference error | 0.3 dB at most | 0.06 dB | tt, 10 samples |
| Supply current, 5.0 V, 27 C | 15 mA at most | 8.70 mA | tt |
| Power-up settling, either supply first | 5 us at most | 1.09 us | ss_cold |
| Tester isolation steps, 20 MHz | 40 dB at least | 62.3 dB | ss_hot |
| HD3 at 1 Vpp, 5.0 V (stretch) | -50 dBc at most | -33.8 dBc, missed | ss_cold |
| Band switch-over to 0.1 dB (stretch) | 200 ns at most | 390 ns, missed | ss_cold |

The model, the test sequencer and the datasheet are not built yet. They, the
two missed stretch rows and the test-mode rows are listed in signoff/pending,
which .ci/run prints, so the run ends SIGNOFF OPEN. The testmode bench still
saves the common-gate currents by the schematic's instance names, which the
extracted selector does not have, so its rows give no value until it probes
labelled nets instead.

The selector layout is judged on its own by signoff/selector.toml. The next
table gives its figures from `signoff run signoff/selector.toml` (DRC, LVS,
the planted fault and the selector testbench at the five corners), and the
whole circuit's ac testbench from `signoff sim signoff/fanif.toml ac --corner
C --samples 0` at each of the five corners, both on the extracted selector
(capacitance only). The selector testbench holds vcg and vsrc at their tt
levels and feeds vbn from a diode at a fixed current, so its gain does not
track the corners as the constant-gm core makes it do in the whole circuit.

| Check or figure | Limit | Extracted selector | Where |
|---|---|---|---|
| DRC (KLayout deck and Magic rules) | no error | no error | |
| LVS against build/netlist/fanif_selector.spice | match | match | |
| Planted fault layout_drop_rl | fails LVS | fails LVS (outp load W = 2 against 4) | |
| Rejection at 50 MHz at the drains, selector alone | 50 dB at least | 59.71 dB (schematic: 134.9 dB at tt) | ss_hot |
| Gain at 50 MHz at the drains, selector alone | printed | 13.11 to 15.87 dB (14.62 dB at tt) | ff_hot, ss_cold |
| Gain at 50 MHz, whole circuit, either band | 12 to 16 dB | 13.50 to 14.36 dB (14.23 dB at tt) | ff_hot, ss_cold |
| Flatness, 10 to 100 MHz, whole circuit | 1 dB at most | 0.43 dB (0.34 dB at tt) | ss_hot |
| Off-channel rejection at 50 MHz, whole circuit | 40 dB at least | 59.29 dB (60.68 dB at tt) | ss_hot, high band |

The rejection of the extracted selector is set by each common-gate device's
own drain-to-source strip capacitance (about 27 fF from each input to its own
drain against 4.4 fF to the other drain), which the schematic's models do
not hold. The same runs on the schematic read 14.24 dB of gain, 0.27 dB of
flatness and 135.1 dB of rejection at tt. The ac testbench was also run
with 20 mismatch samples at tt on the extracted selector (gain 13.97 to
14.44 dB), but not at ss_cold and ff_hot, the corners of the gain_mc row.

## 4. Building and testing

The project needs `signoff`, the machine's tested sign-off command, which
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, signoff/pending. The project also needs xschem,
Magic, ngspice, GNU make and Python 3 with numpy, scipy and pytest (installed
by .ci/run into build/venv). The layout picture needs a Python with KLayout's
module, named by PYTHON_EXE.

| Command | Does |
|---|---|
| `make` | Netlists the xschem leaves into build/netlist, then runs the switch testbench at tt |
| `make layout` | Draws the selector in Magic into build/layout/fanif_selector.gds |
| `make layout-png` | Redraws doc/fanif_selector_layout.png from that GDS |
| `make check` | The test command: pytest on the measurement scripts, `signoff run` on each configuration in signoff/, then prints signoff/pending |

.ci/run installs what it uses, then runs `make check` from a clean netlist
build.

## 5. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, one block a file |
| netlist/fanif.spice | Top level with the estimated wire loads |
| layout/ | Magic Tcl script of the selector layout |
| scripts/ | Script that draws the layout picture |
| benches/ | ngspice testbenches, one for each row group |
| fanif_meas/ | Measurement scripts that the testbenches call after ngspice |
| tests/ | pytest tests of the measurement scripts, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design review, design notes and the selector layout picture |

## 6. Reference

M. Sakalas, N. Joram, F. Ellinger, "A 1.5-40 GHz frequency modulated
continuous wave radar receiver front-end", International Journal of Microwave
and Wireless Technologies, 2021, sections "General architecture" and "IF
switch and IF amplifier".
