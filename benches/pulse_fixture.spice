* ============================================================================
* pulse_fixture.spice       sources, sensor and pixel of the pulse benches
* ============================================================================
* Each pulse deck brings its own charge pulses, current sources from qm to
* ground, with ie the current of one electron spread over 10 ns.

.param qe     = 1.602176634e-19
.param ie     = {qe/10n}
.param leak   = 1
.param vth_step = 28m

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* Supply, reference current and clock
Vdd    vdd     0       PWL(0 0 1u {vdd})
Vss    vss     0       0
Ibias  vdd     ibias   1u
Vclk   clk_s   0       PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk   clk_s   clk     50

* Trim code 16, half off
Vhigh  high    0       {vdd}
Vlow   low     0       0
Rc4    high    code4   1k
Rc3    low     code3   1k
Rc2    low     code2   1k
Rc1    low     code1   1k
Rc0    low     code0   1k
Rhalf  low     half    1k

* Amplifier reset, released 2 us after the supply ramp as the search does,
* because an earlier release catches the load bias still settling. done
* rises 36 cycles after the first clock edge of the search.
Vrst   rst_s   0       PWL(0 {vdd} 3u {vdd} 3.001u 0)
Rrst   rst_s   rst     50
Vdone  done_s  0       PWL(0 0 6.65u 0 6.651u {vdd})
Rdone  done_s  done    50

* Global threshold line, the step above the global reference as after
* calibration
Vref_supply vref_supply 0 {vdd}
Xref   vref    vref_supply 0 global_reference
Vstep  vth_s   vref    {vth_step}
Rvth   vth_s   vth     2k
Cvth   vth     0       0.5p

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------

* The leakage is a reverse-biased diode so that it carries shot noise. XTI 0
* and a near-zero EG keep its 100 pA flat over temperature.
Cdet   in      0       100f
Vsub   sub     0       -1
Dleak  sub     in      sensor
.model sensor D(IS={100p*leak + 1e-24} N=1 XTI=0 EG=1e-3 CJO=0)

* Charge pulses leave IN as the sensor's own current, so the charge does not
* depend on how far IN moves while the pulse rises
Vamm   in      qm      0

* ----------------------------------------------------------------------------
* Pixel
* ----------------------------------------------------------------------------

Xpixel in out vth ibias clk code4 code3 code2 code1 code0 half rst done hit vdd vss pixel
Xload  hit vss vss vdd vdd hit_buf sky130_fd_sc_hd__buf_1

