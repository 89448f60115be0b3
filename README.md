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
crossing corners outside CI.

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
