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
| csa | circuits/csa.spice | NMOS-input telescopic cascode, 7.7 fF MIM Cf in two plates, feedback NMOS Mf, split reset switch with dummies |
| repbias | circuits/repbias.spice | M1 replica, load and cascode biases, PTAT core with the switched Cref, Mf replica that sets vgf, discriminator and DAC biases |
| disc | circuits/disc.spice | lvt PMOS input pair, clamped low-gain first stage, second stage, starved output inverter |
| trimdac | circuits/trimdac.spice | 31 binary-weighted unit currents, half-LSB unit, code switches (typed out by circuits/trimdac_gen.py) |
| pixel | circuits/pixel.spice | the four blocks and estimated wire loads, included by the benches |
| sar_cal | rtl/sar_cal.sv | amplifier reset, two-flop synchroniser, five-bit search, one check step, half-LSB control |

## 2 Results

The table below gives the figures of the locked rows at the three CI
corners. Every figure is from the schematic, simulated in ngspice by the
bench named in the first column, in the run `signoff run
signoff/pixel.toml` of this revision. Calibration figures are the range
over the ten fixed-seed mismatch samples.

RESULTS_TABLE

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
