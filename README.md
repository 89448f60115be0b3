# kaspar-pixel

kaspar-pixel is one channel of a photon-counting pixel for dental and
mammography X-ray detectors, in SKY130 (sky130_fd_pr devices, 1.8 V core).
A charge-sensitive amplifier integrates the sensor charge on a MIM feedback
capacitor and returns to its baseline through a feedback NMOS, whose gate
is set by a replica bias that copies the current of a MIM capacitor
switched at the system clock. A continuous-time discriminator compares the
amplifier output with the global threshold VTH, and a 5-bit current DAC
inside the discriminator moves its trip point. At power-up a
successive-approximation search in SystemVerilog sets that DAC so that the
discriminator flips at the amplifier baseline, after which VTH is stepped
28 mV up and a 10 keV photon (2,800 electrons) gives exactly one count.

## 1 Block diagram

The channel is built from four analog blocks and one logic block.

```
  sensor                                         VTH (global reference + step)
  100 fF, 100 pA                                   |
      |                                            v
  IN -+--[ csa ]-- csa_out -------------------> [ disc ] --> hit --> counter
            ^  ^ vgf, vcasn, vcasp, vbp          ^  ^ trim_p, trim_n
            |  |                                 |  |
  IBIAS -->[ repbias ]-- vbd -------------------+  |
  CLK ---->[ repbias ]-- vbt -------------> [ trimdac ] <-- code[4:0], half
            ^ rst, done                                 ^
            |                                           |
  CLK, RST_N ------------> [ sar_cal ] ------------------+--> done
                              ^ comp <- hit
```

| Block | File | Contents |
|---|---|---|
| csa | circuits/csa.spice | NMOS-input telescopic cascode, 8.4 fF MIM Cf in two plates, feedback NMOS Mf (W 3.36) whose gate vgm follows vgf through a transmission gate until done and is then held, an isolator of two small p-channel diodes, Cgf and Cgc that lift vgm by about a quarter of each output step, split reset switch with dummies |
| repbias | circuits/repbias.spice | M1 replica and load chain, cascode biases, cascoded input replica, PTAT core with the switched Cref (Cref and Csh built from the Cf plate's MIM unit), ten Mf-size replicas that set vgf with a start-up injector, discriminator and DAC biases |
| disc | circuits/disc.spice | lvt PMOS input pair, clamped low-gain first stage, second stage, output inverter with a current-limited pull-up |
| trimdac | circuits/trimdac.spice | 31 binary-weighted unit currents, half-LSB unit, code switches (typed out by circuits/trimdac_gen.py) |
| pixel | circuits/pixel.spice | the four blocks and estimated wire loads, included by the benches |
| sar_cal | rtl/sar_cal.sv | amplifier reset, two-flop synchroniser, five-bit search, one check step, half-LSB control |
| model | model/pixel_model.py | gain, noise, offset and trim, feedback time constant and double counts, with parameters from the block runs of model/bench.py |
| flow | flow/sar_flow.py | sar_cal through the stock OpenROAD flow for sky130hd at the slow and fast corners |

## 2 Results

The table below gives the figures of the locked rows at the three CI
corners, from the CI run `signoff run signoff/pixel.toml` of this
revision. The amplifier and the discriminator are simulated from their
extracted layouts (section 6), the replica bias, the trim DAC and the kit
cells from their netlists. Calibration figures are the range over the ten
fixed-seed mismatch samples. The schematic column at tt_1v80_27C is from
`signoff sim signoff/pixel.toml pulse noise loop channel startup model
--schematic --corner tt_1v80_27C --out build/schematic_tt` on the same
netlists. model_gain compares the model's conversion gain with the
transistors' at the same corner. The search logic's benches simulate no
analog corner and run once: the testbench in Icarus, and the flow at its
own slow and fast corners, whose worse slack is given.

| Row | Bench | Limit | tt schematic | tt extracted | ss extracted | ff extracted | Unit |
|---|---|---|---|---|---|---|---|
| gain | pulse | 16 to 26 | 18.95 | 19.94 | 16.93 | 23.43 | mV/ke |
| peaking | pulse | at most 200 | 41.48 | 55.21 | 49.48 | 77.81 | ns |
| return | pulse | at most 1.5 | 0.9208 | 1.116 | 1.082 | 1.18 | us |
| linearity | pulse | at most 5 | 2.632 | 1.133 | 1.685 | 1.683 | % |
| feedback_time_constant | pulse | 100 to 300 | 159 to 176.6 | 167.6 to 191.2 | 177.3 to 200.3 | 156.9 to 184.9 | ns |
| noise | noise | at most 200 | 139.8 | 138.1 | 127.7 | 146.9 | e rms |
| noise_typical | noise | at most 130 (stretch) | 139.8 | 138.1 | - | - | e rms |
| stability | loop | at least 60 | 89.48 | 86.51 | 87.84 | 84.66 | deg |
| count_typical | channel | exactly 1 | 1 | 1 | - | - | counts |
| count | channel | exactly 1 | 1 | 1 | 1 | 1 | counts |
| idle | channel | at most 0 | 0 | 0 | 0 | 0 | counts |
| calibration_time | channel | at most 40 | 36 | 36 | 36 | 36 | cycles |
| startup | channel | at most 4 | 2.19 | 2.752 | 2.617 | 5.735 | us |
| reference_startup | startup | at most 4 | 3.374 | 3.502 | 3.705 | 2.959 | us |
| power | channel | at most 40 | 24.11 | 24.13 | - | - | uW |
| offset | calibration | -80 to 80 | - | -39.08 to 46.81, 10 of 10 met | -12.77 to 35.93, 10 of 10 met | -15.9 to 44.62, 10 of 10 met | e |
| offset_untrimmed | calibration | reported (stretch) | - | 91.91 to 747.1 | 84.36 to 852.6 | 149 to 708.6 | e |
| trim_range | calibration | 1 to 30 | - | 17 to 27, 10 of 10 met | 17 to 27, 10 of 10 met | 18 to 27, 10 of 10 met | code |
| model_gain | model | -5 to 5 | -0.041 | 0.963 | 0.636 | 1.237 | % |
| logic_bench | sar_bench | at most 0 | - | 0 | - | - | cases |
| logic_reset | sar_bench | at most 0 | - | 0 | - | - | outputs |
| logic_routing | sar_flow | at most 0 | - | 0 | - | - | violations |
| logic_setup | sar_flow | at least 0 | - | 29.78 | - | - | ns |
| logic_hold | sar_flow | at least 0 | - | 0.2776 | - | - | ns |

Every locked row is met at every corner except startup at ff_1v89_70C.
There the baseline leaves its 1 mV band for about 0.2 us when done opens
the feedback gate hold, because the drawn wiring of the gate's slow
inverters couples onto vgf and vgm; the schematic settles in 2.19 us,
and the row stands on the pending list. The stretch rows gate nothing:
the noise at typical is 138 e rms against 130, and the residual offset
reaches 46.8 e against 40. The untrimmed offset is 84 to 853 e, every
sample positive, so the final codes sit at 17 to 27 of 0 to 31; the cause
of that lean has not yet been traced. The power bench of
signoff/operating.toml gives 13.5 uA at typical, above the budget of
near 11 uA, mostly in the bias (doc/bias_and_discriminator.rst).

The table below gives the rows of the project's own, from the same CI
run. The pulse rows over mismatch and first_decision cover 10 fixed-seed
samples at each corner, and each cell gives the range and how many
samples meet the row.

| Row | Bench | Limit | tt_1v80_27C | ss_1v71_m20C | ff_1v89_70C | Unit |
|---|---|---|---|---|---|---|
| feedback_time_constant_mismatch | pulse_mismatch | 100 to 300 | 136.4 to 245.5, 40 of 40 met | 138.6 to 269.3, 40 of 40 met | 132.5 to 228.9, 40 of 40 met | ns |
| return_mismatch | pulse_mismatch | at most 1.5 | 0.9071 to 1.443, 10 of 10 met | 0.842 to 1.453, 10 of 10 met | 0.9974 to 1.457, 10 of 10 met | us |
| gain_mismatch | pulse_mismatch | 16 to 26 | 19.61 to 20.31, 10 of 10 met | 16.66 to 17.26, 10 of 10 met | 22.95 to 23.86, 10 of 10 met | mV/ke |
| linearity_mismatch | pulse_mismatch | at most 5 | 0.4798 to 1.764, 10 of 10 met | 1.286 to 2.323, 10 of 10 met | 1.556 to 2.71, 10 of 10 met | % |
| first_decision | calibration | -0.12 to 0.12 | -1.206 to -0.1448, 0 of 10 met | -1.145 to -0.1519, 0 of 10 met | -0.7789 to -0.04396, 1 of 10 met | mV |
| feedback_match | feedback_match | at most 0.15 (sigma of 120 samples) | 0.0908 | - | - | ln |
| convergence | convergence | -1 to 1 | -0.06101 | - | - | % |
| train_count | pulse_train | exactly 1 | 1 | 1 | 1 | counts |
| train_baseline | pulse_train | -1 to 1 | -0.07568 | -0.02918 | -0.06682 | mV |
| train_tau | pulse_train | -3 to 3 | 0.7481 | 0.7353 | 2.424 | % |

With Mf's gate held after the search, the return after 10,000 electrons
is about six shortest tau_f instead of ten to thirteen, and every pulse
row over mismatch is met in every sample. first_decision is missed,
because the redrawn amplifier's reset release steps csa_out about 19 mV
down and tau_f is now about 25 % longer, and stands on the pending list.
feedback_match is Mf against the mean of its ten replicas, the largest
term of the spread of tau_f, over 120 samples at tt_1v80_27C.

Every transient runs at gear with reltol 1e-4, which each configuration
sets in its [spice] table, because the switched reference capacitor
moves less charge a cycle than ngspice's default tolerance resolves. The
convergence row compares a short pulse deck at that setting with gear at
reltol 1e-5 and a 0.5 ns step. The pulse-train rows send twenty
2,800-electron pulses 1 us apart and one of 10,000 electrons into one
pixel, and hold every count, the baseline and tau_f after the train.

Rows that are missed, at the CI corners and at the crossings, are listed in
signoff/pending, which CI prints.

## 3 Use

Two commands set up and run the channel at the typical corner, and run
every test and the sign-off.

```
make channel      # whole channel at tt_1v80_27C: counts, calibration cycles, power, start-up
make test         # unit tests, logic testbench, pending list, signoff run on each configuration
```

`make pulse`, `make noise`, `make loop`, `make calibration`, `make disc`,
`make startup`, `make convergence` and `make pulse_train` run one bench
at one corner (`CORNER=ss_1v71_m20C`, for example). `make logic` runs the Icarus testbench of the search and fails on a
failed case or an unknown output, and `make flow` takes sar_cal through
the stock OpenROAD flow in build/flow. `make
crossings` runs every bench at the five crossing corners outside CI, and
`make double-count` counts second edges over 200 hits in seeded noise. `make layout` draws the amplifier and the
discriminator into build/layout, and `make picture` redraws doc/layout.png
from them. `make model` runs the model bench at the three corners and
writes the model's predictions and plots (doc/model.rst), and `make plots`
redraws the datasheet's transistor plots from the pulse and channel runs
of `signoff sim signoff/pixel.toml pulse channel`.

## 4 Tools

The project needs ngspice 45 with XSPICE code models and d_cosim, Icarus
Verilog 13, Python 3 with numpy, scipy, matplotlib and pytest, KLayout with its Python
module in the interpreter that PYTHON_EXE names, Magic and Netgen,
OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, the
sky130A kit under PDK_ROOT, and the machine's sign-off command `signoff`.
`.ci/run` installs the Python packages, checks for the tools and calls
`make test`.

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is on the pending list, so the
channel is not signed off while this list holds anything.

The configurations are signoff/pixel.toml (every locked row, on the drawn
amplifier and discriminator), signoff/csa.toml and signoff/disc.toml (kind
analog, the drawn cells alone with DRC, LVS and a row each),
signoff/operating.toml (margins, power and noise terms, which read
devices by their schematic names) and signoff/crossings.toml (the pulse
rows at the crossings where they once missed). Kind models does not check
that the corners exist, that the blocks are transistor netlists, or that
a figure comes from a simulation. Here the three corners are in
signoff/pixel.limits.toml,
tests/test_circuits.py holds circuits/ to kit transistors, kit MIM
capacitors and estimated wire loads, and each figure is computed by
benches/measure.py from the output of its ngspice deck.

## 5 Documents

doc/datasheet.rst is the channel's datasheet, and doc/model.rst describes
the model and its block simulations. doc/design_review.rst holds the findings against the plan and the first
cut, and the runs that cover them. doc/crossings.rst gives the benches at
the crossing corners, doc/bias_and_discriminator.rst the bias lines,
margins, supply split and discriminator figures, and doc/double_count.rst
the double-count run. doc/failures/ holds one short note for each design
failure met while building the channel, with its cause and fix.

## 6 Layout

The amplifier (csa) and the discriminator (disc) are drawn by
layout/core.py with klayout.db on the kit's GDS layers, and `make layout`
writes build/layout/csa.gds and build/layout/disc.gds. Each cell holds a
row of devices under a wiring channel and a row over it, with its taps
along the outer edges. The channel has one metal2 track for each net,
and metal1 runs straight from each contact to its track. The size and
terminals of every device are in one table at the top of the script, in
the order of the netlist, so a resize is a change of one line.

![Drawn amplifier (left) and discriminator (right)](doc/layout.png)

doc/layout.png is written by `make picture` (layout/picture.py) from the
two GDS files. The table below gives the drawn cells. DRC, LVS and the
areas are from the CI runs `signoff run signoff/csa.toml` and `signoff run
signoff/disc.toml`, which also simulate the extracted netlists.

| Cell | Size | Area | KLayout DRC | Magic DRC | LVS |
|---|---|---|---|---|---|
| csa | 50.41 x 19.73 um | 994.4 um2 | 0 errors | 0 errors | match |
| disc | 82.88 x 21.28 um | 1763.6 um2 | 0 errors | 0 errors | match |

The discriminator's input pair is common-centroid: the four W 5 L 2 lvt
devices stand in the order A B B A (MPA1, MPB1, MPB2, MPA2), the right
half mirrored, between two dummies of the same size whose terminals are
all tied to the tail, in an n-well of their own biased at the tail. The
two plates of Cf are of one size and orientation, side by side 1.6 um
apart, and share one top strap from the middle of the gap between them.
Mf and the reset switches sit at the end of the amplifier's bottom row,
next to the plates.

Every fF between in or mid and out adds to Cf, so in takes the lowest
track of the channel and mid runs between two vss tracks. The extracted
amplifier couples 0.28 fF of mid to each of rst and rst_n, and 0.31 fF
of in and drain to out. Mf keeps its metal1 to one contact a column and
stands 1 um clear of the reset switches. The held gate vgm runs between
two vss tracks from Mf's gate to the isolator, and vgf takes the next
track with a vss track above it. The two slow inverters of done stand
between the p- and n-channel halves of the transmission gate, and the
isolator has an n-well of its own at vgf. In the discriminator the clamp
gate diodes MR2 and MR3 sit left of the second stage, away from comp, and
MR1 stands beside MS in the top row. A hold of the load bias inside the
amplifier (a switch, a chain of three lvt devices and a 10 x 10 um plate)
was drawn and taken out again, because its release moved the baseline
(doc/failures/).

Each drawn cell has a configuration of kind analog with one row of its
own on a bench of that cell alone. The table below gives these rows on
the extracted netlists.

| Configuration | Row | Bench | Limit | tt_1v80_27C | ss_1v71_m20C | ff_1v89_70C | Unit |
|---|---|---|---|---|---|---|---|
| signoff/csa.toml | gain, 1,000 e with 100 fF and 100 pA | csa | 16 to 26 | 19.31 | 17.08 | 21.19 | mV/ke |
| signoff/disc.toml | recovery to 0.25 LSB after a full-scale step | disc | at most 350 | 467 | 540 | 370 | ns |

On the schematic the discriminator recovers in 297, 334 and 258 ns
(`signoff sim signoff/disc.toml disc --schematic` at the three corners,
an earlier revision of the same discriminator). The recovery row is
missed on the extracted discriminator and stands on the pending list.
The amplifier's cell grew from 695.8 to 994.4 um2 with the held gate,
mostly for the two slow inverters of done, which stand between the
halves of the transmission gate so that no done line crosses vgm or
vgf. The pixel benches on the drawn cells are in section 2.

csa_out and the bias lines between blocks keep their estimated wire
loads in circuits/pixel.spice, because they run outside both drawn
cells. The input node lies wholly inside the amplifier, so its estimate
is gone.

## 7 Search logic

sar_cal is judged by two command benches of signoff/pixel.toml, which
run once and simulate no analog corner. sar_bench (tb/sar_bench.py)
runs the self-checking testbench tb/sar_cal_tb.sv in Icarus around a
comparator model whose trip point moves with the code and the half-LSB
unit. It searches 311 cases (offsets from -24 to 24 mV in steps of
0.37 mV, with the comparator settling at once and three cycles late, and
upset LSB decisions that only the check step can mend), and resets the
logic before the first clock and in the middle of a search. A case fails
on a code other than the rounded one, a residual beyond half an LSB, a
search of other than 36 cycles or an output that moves after done, and
every unknown output is counted. sar_flow (flow/sar_flow.py, with
flow/config.mk and flow/sar_cal.sdc) takes sar_cal through the stock
OpenROAD flow for sky130hd with a 100 ns clock, a 5 % derate early and
late, seed 1 and the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty views, and reads the worst slack of each view after
extraction. Setup is set by comp into the falling-edge synchroniser
stage, which has half a period less the 20 ns input delay. The planted
fault tests/faults/half_left_on.patch, which leaves the half-LSB unit on
after done, gives 311 failures in logic_bench. The table below gives the
figures of `signoff sim signoff/pixel.toml sar_bench` and `signoff sim
signoff/pixel.toml sar_flow`.

| Row | Figure | Limit | Value | Unit |
|---|---|---|---|---|
| logic_bench | sar_bench.failures | at most 0 | 0 | cases |
| logic_reset | sar_bench.x_outputs | at most 0 | 0 | outputs |
| logic_routing | sar_flow.route_violations | at most 0 | 0 | violations |
| logic_setup | sar_flow.setup_slack_ns | at least 0 | 29.78 (slow) | ns |
| logic_hold | sar_flow.hold_slack_ns | at least 0 | 0.278 (fast) | ns |
