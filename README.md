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
            ^ rst                                       ^
            |                                           |
  CLK, RST_N ------------> [ sar_cal ] ------------------+--> done
                              ^ comp <- hit
```

| Block | File | Contents |
|---|---|---|
| csa | circuits/csa.spice | NMOS-input telescopic cascode, 7.7 fF MIM Cf in two plates, feedback NMOS Mf (W 3.36), split reset switch with dummies, vgf decoupling and a 16 fF coupling from csa_out onto vgf |
| repbias | circuits/repbias.spice | M1 replica and load chain, cascode biases, cascoded input replica, PTAT core with the switched Cref, eight Mf-size replicas that set vgf with a start-up injector, discriminator and DAC biases |
| disc | circuits/disc.spice | lvt PMOS input pair, clamped low-gain first stage, second stage, output inverter with a current-limited pull-up |
| trimdac | circuits/trimdac.spice | 31 binary-weighted unit currents, half-LSB unit, code switches (typed out by circuits/trimdac_gen.py) |
| pixel | circuits/pixel.spice | the four blocks and estimated wire loads, included by the benches |
| sar_cal | rtl/sar_cal.sv | amplifier reset, two-flop synchroniser, five-bit search, one check step, half-LSB control |

## 2 Results

The table below gives the figures of the locked rows at the three CI
corners. Every figure is from the schematic, simulated in ngspice by the
bench named in the second column, in the CI run `signoff run
signoff/pixel.toml` of this revision. Calibration figures are the range
over the ten fixed-seed mismatch samples.

| Row | Bench | Limit | tt_1v80_27C | ss_1v71_m20C | ff_1v89_70C | Unit |
|---|---|---|---|---|---|---|
| gain | pulse | 16 to 26 | 20.8 | 17.1 | 25.1 | mV/ke |
| peaking | pulse | at most 200 | 41.0 | 39.0 | 43.0 | ns |
| return | pulse | at most 1.5 | 1.28 | 1.23 | 1.22 | us |
| linearity | pulse | at most 5 | 4.17 | 3.87 | 4.19 | % |
| feedback_time_constant | pulse | 100 to 300 | 122 to 139 | 127 to 142 | 108 to 120 | ns |
| noise | noise | at most 200 | 138 | 131 | 143 | e rms |
| noise_typical | noise | at most 130 (stretch) | 138 | - | - | e rms |
| stability | loop | at least 60 | 90.0 | 91.3 | 87.7 | deg |
| count_typical | channel | exactly 1 | 1 | - | - | counts |
| count | channel | exactly 1 | 1 | 1 | 1 | counts |
| idle | channel | 0 | 0 | 0 | 0 | counts |
| calibration_time | channel | at most 40 | 40 | 40 | 40 | cycles |
| startup | channel | at most 4 | 2.25 | 2.23 | 2.30 | us |
| power | channel | at most 40 | 23.9 | - | - | uW |
| offset | calibration | -80 to 80 | -34.5 to 24.3 | -40.5 to 21.9 | -28.5 to 17.6 | e |
| offset_untrimmed | calibration | reported | -373 to 159 | -428 to 424 | -252 to 205 | e |
| trim_range | calibration | 1 to 30 | 12 to 22 | 11 to 28 | 13 to 22 | code |

Every row in the table is met at every corner except the stretch rows,
which gate nothing. The noise at typical is 138 e rms against the stretch
target of 130, and one sample at ss_1v71_m20C ends at -40.5 e against the
stretch offset of 40 e. The supply current is about 13 uA at typical,
above the specification's budget of near 11 uA, because of the input
replica in the bias (2 uA) and the faster cascode and DAC biases.

Rows that are missed, and parts that are not built yet, are listed in
signoff/pending, which CI prints.

## 3 Use

Two commands set up and run the channel at the typical corner, and run
every test and the sign-off.

```
make channel      # whole channel at tt_1v80_27C: counts, calibration cycles, power, start-up
make test         # unit tests, logic testbench, pending list, signoff run on each configuration
```

`make pulse`, `make noise`, `make loop`, `make calibration` and `make disc`
run one bench at one corner (`CORNER=ss_1v71_m20C`, for example). `make
logic` runs the Icarus testbench of the search. `make crossings` runs the
crossing corners outside CI. `make layout` draws the amplifier and the
discriminator into build/layout, and `make picture` redraws doc/layout.png
from them.

## 4 Tools

The project needs ngspice 45 with XSPICE code models and d_cosim, Icarus
Verilog 13, Python 3 with numpy and pytest, the sky130A kit under
PDK_ROOT, and the machine's sign-off command `signoff`. `.ci/run` installs
the Python packages and calls `make test`.

`signoff run` ends in one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item is on the pending list, so the
channel is not signed off while this list holds anything.

The configuration is of kind models, which does not check that the corners
exist, that the blocks are transistor netlists, or that a figure comes from
a simulation. Here the three corners are in signoff/pixel.limits.toml,
tests/test_circuits.py holds circuits/ to kit transistors, kit MIM
capacitors and estimated wire loads, and each figure is computed by
benches/measure.py from the output of its ngspice deck.

## 5 Documents

doc/design_review.rst holds the findings against the plan and the runs
that cover them. doc/failures/ holds one short note for each design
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
areas are from `signoff run signoff/csa.toml -j 1` and `signoff run
signoff/disc.toml -j 1`, which also simulate the extracted netlists.

| Cell | Size | Area | KLayout DRC | Magic DRC | LVS |
|---|---|---|---|---|---|
| csa | 45.12 x 24.83 um | 1120.3 um2 | 0 errors | 0 errors | match, 26 devices |
| disc | 82.88 x 21.28 um | 1763.6 um2 | 0 errors | 0 errors | match, 40 devices |

The discriminator's input pair is common-centroid: the four W 5 L 2 lvt
devices stand in the order A B B A (MPA1, MPB1, MPB2, MPA2), the right
half mirrored, between two dummies of the same size whose terminals are
all tied to the tail, in an n-well of their own biased at the tail. The
two plates of Cf are of one size and orientation, side by side 1.6 um
apart, and share one top strap from the middle of the gap between them.
Mf and the reset switches sit at the end of the amplifier's bottom row,
next to the plates.

The amplifier's load bias hold adds most of its area. The three W 0.42
L 20 lvt devices of the hold chain are stacked right of the top row in an
n-well of their own at vbp, tapped along their left side and their far
edge, and the 10 x 10 um hold plate Ch closes the line of plates right of
the bottom row. The coupling plate Cgc, which lifts Mf's gate with the
output, stands right of Cfa, whose bottom plate is also out, so that no
out plate faces the in plate of Cfb. Every fF between in or mid and out
adds to Cf, so mid runs between the two reset tracks and Mf keeps its
metal1 to one contact a column. In the discriminator the clamp gate
diodes MR2 and MR3 sit left of the second stage, away from comp, and
MR1 stands beside MS in the top row.

Each drawn cell has a configuration of kind analog with one row of its
own on a bench of that cell alone. The table below gives these rows on
the extracted netlists.

| Configuration | Row | Bench | Limit | tt_1v80_27C | ss_1v71_m20C | ff_1v89_70C | Unit |
|---|---|---|---|---|---|---|---|
| signoff/csa.toml | gain, 1,000 e with 100 fF and 100 pA | csa | 16 to 26 | 18.85 | 16.65 | 20.51 | mV/ke |
| signoff/disc.toml | recovery to 0.25 LSB after a full-scale step | disc | at most 350 | 481 | 553 | 384 | ns |

On the schematic the same benches give 20.46, 17.47 and 23.18 mV/ke and
297, 334 and 258 ns (`signoff sim CONFIG BENCH --schematic` at the three
corners). The extracted gain is 5 to 12 % lower, mostly because the
wiring of the amplifier adds about 1.4 fF from mid to out, 1.1 fF from in
to mid and 0.4 fF from in to out to Cf (failure note "Amplifier gain on
the drawn load bias hold"). The recovery row is missed on the extracted
discriminator and stands on the pending list (failure notes
"Discriminator recovery on the extracted layout" and "Discriminator
recovery against the shorter search").

The table below gives the pixel benches at tt_1v80_27C on the extracted
amplifier and discriminator against the schematic of this revision. Every
figure is from `signoff sim signoff/pixel.toml BENCH --corner
tt_1v80_27C`, the schematic ones with `--schematic`. The extracted runs
simulate the extracted csa and disc through the layout keys of
signoff/pixel.toml and the schematic repbias and trimdac.

| Row | Bench | Limit | tt schematic | tt extracted | Unit |
|---|---|---|---|---|---|
| gain | pulse | 16 to 26 | 21.07 | 20.23 | mV/ke |
| peaking | pulse | at most 200 | 51.5 | 58.3 | ns |
| return | pulse | at most 1.5 | 1.460 | 1.454 | us |
| linearity | pulse | at most 5 | 0.39 | 0.53 | % |
| feedback_time_constant | pulse | 100 to 300 | 134 to 163 | 147 to 162 | ns |
| noise | noise | at most 200 | 108.9 | 106.9 | e rms |
| stability | loop | at least 60 | 86.0 | 85.1 | deg |
| count | channel | exactly 1 | 1 | 1 | counts |
| idle | channel | 0 | 0 | 0 | counts |
| calibration_time | channel | at most 40 | 36 | 36 | cycles |
| startup | channel | at most 4 | 2.55 | 3.27 | us |
| power | channel | at most 40 | 24.3 | 24.2 | uW |

The drawn cells take 0.72 us more to start, which leaves 0.73 us to the
limit. Most of it is the discriminator's wiring, because the same run
without the extracted capacitors of disc starts in 2.74 us. The
calibration bench and the other two CI corners have not been
run on the cells as drawn now.

csa_out and the bias lines between blocks keep their estimated wire
loads in circuits/pixel.spice, because they run outside both drawn
cells. The input node lies wholly inside the amplifier, so its estimate
is gone.

