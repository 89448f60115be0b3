pulse response of the pixel amplifier, short record for mismatch runs
* ============================================================================
* pulse_mismatch.sp         short charge staircase for mismatch samples
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param qe     = 1.602176634e-19
.param cinj   = 10f
.param dv     = {qe/cinj}
.param leak   = 1

* Cumulative charge of the staircase, in electrons
.param sa1 = 1000
.param sa2 = {sa1 + 2000}
.param sa3 = {sa2 + 4000}
.param sa4 = {sa3 + 6000}
.param sa5 = {sa4 + 8000}
.param sa6 = {sa5 + 10000}
.param sa7 = {sa6 + 300}
.param sa8 = {sa7 + 30}
.param sb1 = 300
.param sb2 = {sb1 + 30}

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

* Amplifier reset, released 2 us after the supply ramp as the search does.
* The load bias is held on the amplifier's own node from the release on,
* so an earlier release holds an unsettled level that drifts for microseconds.
Vrst   rst_s   0       PWL(0 {vdd} 3u {vdd} 3.001u 0)
Rrst   rst_s   rst     50

* Global threshold line
Vvth   vth_s   0       0.68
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

* Charge staircase without the peaking pulse. The small pulses get 2 us
* and the large ones 3 us, which still leaves a sample with tau_f near
* 250 ns time to return before the next pulse.
Vqa    qa      0       PWL(0 0
+ 3.5u  0               3.51u  {-sa1*dv*leak}
+ 5.5u  {-sa1*dv*leak}  5.51u  {-sa2*dv*leak}
+ 7.5u  {-sa2*dv*leak}  7.51u  {-sa3*dv*leak}
+ 10u   {-sa3*dv*leak}  10.01u {-sa4*dv*leak}
+ 13u   {-sa4*dv*leak}  13.01u {-sa5*dv*leak}
+ 16u   {-sa5*dv*leak}  16.01u {-sa6*dv*leak}
+ 19.5u {-sa6*dv*leak}  19.51u {-sa7*dv*leak}
+ 21.5u {-sa7*dv*leak}  21.51u {-sa8*dv*leak})
Vqb    qb      qa      PWL(0 0
+ 3.5u  0                    3.51u  {-sb1*dv*(1-leak)}
+ 5.5u  {-sb1*dv*(1-leak)}   5.51u  {-sb2*dv*(1-leak)})
Rq     qb      qs      50
Cinj   qs      qm      {cinj}
Vamm   in      qm      0

* ----------------------------------------------------------------------------
* Pixel
* ----------------------------------------------------------------------------

Xpixel in out vth ibias clk code4 code3 code2 code1 code0 half rst hit vdd vss pixel
Xload  hit vss vss vdd vdd hit_buf sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear
.save v(out) i(vamm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The record starts 0.3 us after the reset release, so that its edge on
* in never reads as a charge pulse.
tran 1n 23.5u 3.3u 2n
wrdata pulse_leak.data v(out) i(vamm)

alterparam leak=0
reset
tran 1n 7.5u 3.3u 2n
wrdata pulse_noleak.data v(out) i(vamm)
.endc

.end
