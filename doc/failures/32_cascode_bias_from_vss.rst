PMOS cascode bias set from vss, not taken
=========================================

Failure
  vcasp is one long PMOS diode below vdd, so the cascode node n2 follows
  the supply while the peak of csa_out is set from vss. The margins bench
  (schematic, no samples) leaves M3 0.048 V of saturation margin at the
  10,000-electron peak at ff_1v71_70C against 0.2 V. The crossings leave
  n2 a common window of only 1.22 to 1.27 V at the peak, between
  ss_1v71_m20C_low and ff_1v89_m20C (M3) and ss_1v71_70C (M4). The
  design failure note on the cascode margin at the low supply gives the
  cause. Three generators set from vss were tried; none was taken into the
  channel.

Attempt 1: one lvt replica on a 78 um stack
  cpref sat on a 78 um long NMOS stack (W 0.5, L 9, 20, 20, 20 and 9, fed
  by one vbd copy), and one lvt replica of M3 (W 0.42, L 0.5, well on vdd)
  took vcasp one source-gate voltage below it. The margins bench met every
  row at the three CI corners, but at the crossings M4 kept 0.199 V at
  ss_1v71_70C and M3 0.202 V at ff_1v89_m20C. A stack that long works
  well above its zero temperature coefficient and drifted by +0.3 to
  +0.5 mV/K, so n2 stood 58 mV higher at ss_1v71_70C than at
  ff_1v89_m20C. A stack of 32 um at the same current is nearly flat over
  temperature, but it put n2 0.19 V below the window.

Attempt 2: two lvt replicas on a 38 um stack
  The stack was cut to 38 um (L 9, 20 and 9), near its zero temperature
  coefficient at 0.88 to 0.96 V, and the missing 0.2 V came from two
  W 0.42 replicas in their own well tied to cpref. M3 keeps its body
  effect against vdd and the replicas have none, so n2 rose by about
  27 mV from 1.71 to 1.89 V, which the cold fast corner needs for M3. The
  table below gives the lowest margin of M3 and M4 at the peak on the
  nominal schematic (margins bench), with the diode below vdd and with
  this generator, in volts.

  ==================  ==========  ==========
  Corner              Diode       From vss
  ==================  ==========  ==========
  tt_1v80_27C         0.255       0.298
  ss_1v71_m20C        0.277       0.263
  ff_1v89_70C         0.225       0.269
  ss_1v71_70C         0.261       0.225
  ff_1v71_70C         0.048       0.240
  ff_1v89_m20C        0.234       0.239
  ss_1v71_m20C_low    0.211       0.224
  ff_1v89_70C_high    0.301       0.345
  ==================  ==========  ==========

  Over 10 mismatch samples (signoff sim benches/crossings_operating.toml
  margins --samples 10) the nominal margins did not hold. vcasp moved with
  a sigma of 24 mV and n2 with 21 mV, four times the sigma of the peak, so
  the generator sets the spread. The table below gives the samples that
  meet 0.2 V on both devices and the lowest margin.

  ==================  ==========  ==========  ==========
  Corner              Samples     Lowest (V)  Device
  ==================  ==========  ==========  ==========
  ss_1v71_70C         9 of 10     0.180       M4
  ss_1v71_m20C_low    7 of 10     0.196       M3
  ff_1v71_70C         9 of 10     0.199       M4
  ff_1v89_m20C        10 of 10    0.211       M3
  ==================  ==========  ==========  ==========

  The supply current at tt_1v80_27C rose from 13.51 to 13.69 uA (power
  bench), the vbd copy that holds the stack. On the drawn amplifier
  (signoff sim signoff/pixel.toml pulse noise startup) the gain at
  ss_1v71_m20C moved from 16.457 to 16.436 mV/ke and the noise stayed at
  133.3 and 122.7 e. vcasp settled within 2.54 and 2.57 us of the fast
  supply ramp at tt and ss (3.30 and 3.70 us before), but the reference
  start-up came to 3.94 us at tt against the 4 us limit (3.89 us before),
  and it was not run at ss and ff or over samples. At the crossings
  (signoff sim benches/crossings.toml startup) the bias lines settled
  within 3.31 us at ss_1v71_70C (4.06 us before).

Attempt 3: larger replicas
  Seven lvt replicas of W 0.84 (L 0.5), fed by seven copies of the sink
  (245 nA) and two vbd copies into cpref, moved vcasp on the nominal
  schematic by +61 mV at ss_1v71_70C, +37 mV at ss_1v71_m20C_low and
  -22 mV at ff_1v71_70C and ff_1v89_m20C, and M4 fell to 0.176 V at
  ss_1v71_70C. The kit models the lvt PMOS from W 0.55 to 1 um in another
  bin than at W 0.42, with its own threshold and process spread, so the
  replicas must keep W 0.42 to hold the level.

  Fourteen replicas of W 0.42 on the same seven sinks and two vbd copies
  cut the replicas' threshold sigma from 17 to 6 mV by the kit's area law.
  On the nominal schematic M3 and M4 kept at least 0.205 V (M4 at
  ss_1v71_70C), but over 10 mismatch samples vcasp moved with a sigma of
  38.0 to 40.1 mV at the four tightest crossings, against 23.5 to 25.6 mV
  with two replicas. The table below gives the samples that meet 0.2 V on
  both devices and the lowest margin (same command).

  ==================  ==========  ==========  ==========
  Corner              Samples     Lowest (V)  Device
  ==================  ==========  ==========  ==========
  ss_1v71_70C         5 of 10     0.130       M4
  ss_1v71_m20C_low    6 of 10     0.174       M4
  ff_1v71_70C         7 of 10     0.178       M3
  ff_1v89_m20C        8 of 10     0.182       M3
  ==================  ==========  ==========  ==========

  The stack carries the difference between the vbd copies and the sink,
  0.22 less 0.035 uA with two replicas and 0.44 less 0.245 uA with
  fourteen. Any error of a vbd copy or of the sink therefore moves the
  stack current, and cpref with it, about twice as much as before.

Outcome
  None of the three closes the crossing margins over mismatch, and the
  second, the best of them, takes the reference start-up at tt to within
  60 ns of its limit and adds 0.18 uA. The channel keeps the diode below
  vdd, and the crossing margins stay pending. The window of about 50 mV
  for n2 needs a sigma of vcasp near 8 mV. That takes a stack current that
  does not depend on the difference of two currents, and replicas of
  about seven times the area at M3's length.
