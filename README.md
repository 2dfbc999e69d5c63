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
`signoff run signoff/fanif.toml` as .ci/run runs it on this revision. Every
one comes from the schematic (xschem netlists of the leaves with estimated
wire loads); no layout is drawn yet.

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

The model, the test sequencer, the selector layout and the datasheet are not
built yet. They and the two missed stretch rows are listed in signoff/pending,
which .ci/run prints, so the run ends SIGNOFF OPEN.

## 4. Building and testing

The project needs `signoff`, the machine's tested sign-off command, which
judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, signoff/pending. The project also needs xschem,
ngspice, GNU make and Python 3 with numpy, scipy and pytest (installed by
.ci/run into build/venv).

| Command | Does |
|---|---|
| `make` | Netlists the xschem leaves into build/netlist, then runs the switch testbench at tt |
| `make check` | The test command: pytest on the measurement scripts, `signoff run` on each configuration in signoff/, then prints signoff/pending |

.ci/run installs what it uses, then runs `make check` from a clean netlist
build.

## 5. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| cells/ | Leaf cells as xschem schematics, one block a file |
| netlist/fanif.spice | Top level with the estimated wire loads |
| benches/ | ngspice testbenches, one for each row group |
| fanif_meas/ | Measurement scripts that the testbenches call after ngspice |
| tests/ | pytest tests of the measurement scripts, inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the open items |
| doc/ | Design review and design notes |

## 6. Reference

M. Sakalas, N. Joram, F. Ellinger, "A 1.5-40 GHz frequency modulated
continuous wave radar receiver front-end", International Journal of Microwave
and Wireless Technologies, 2021, sections "General architecture" and "IF
switch and IF amplifier".
