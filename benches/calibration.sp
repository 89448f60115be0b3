Pixel channel, whole circuit: trim search, gain pulse and threshold ramps

* ============================================================================
* calibration.sp             residual offset after the trim search
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice
.include global_reference.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param cinj      = 2f
.param q_gain    = {1000 * 1.602176634e-19}
.param vth_span  = 6m
.param pre_span  = 25m
.param pre_start = 4u
.param release   = 14.5u
.param q_at      = 19u

* ----------------------------------------------------------------------------
* Supply, bias and clock
* ----------------------------------------------------------------------------

Vsupply  vdd_source 0        PWL(0 0 1u {vdd})
Vidd     vdd_source vdd      0
Vss      vss        0        0
Ibias    vdd        ibias    1u

Vclock   clk_source 0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclock   clk_source clk      50

* The search stays in reset until release, which sits on a falling clock
* edge so that it starts 50 ns later. Before that the untrimmed ramps run
* with the channel working: from 3 us the bench, not the search, drives the
* amplifier reset off, the trim to code 16 and half off, through the kit
* multiplexers below, and hands the lines back to the search at 14.2 us.
Vrst_n   rst_n_source 0      PWL(0 0 {release} 0 {release + 1n} {vdd})
Rrst_n   rst_n_source rst_n  50
Vbench   bench_source 0      PWL(0 0 3u 0 3.001u {vdd} 14.2u {vdd} 14.201u 0)
Rbench   bench_source bench  50
Vhigh    level_high 0        {vdd}
Vlow     level_low  0        0

* ----------------------------------------------------------------------------
* Threshold
* ----------------------------------------------------------------------------

Vref_supply vref_supply 0    {vdd}
Xref     vref vref_supply 0  global_reference
* Untrimmed ramps of +/-25 mV at 10 mV/us, then the trimmed ones of +/-6 mV
* at 4 mV/us. VTH drops to the lower end of each ramp before it starts, and
* before the gain pulse, so that a toggle on a fast edge is never read as a
* ramp crossing.
Vstep    vth_source vref     PWL(0 0 2.5u 0 2.6u {-pre_span}
+                                {pre_start} {-pre_span} {pre_start + 5u} {pre_span}
+                                {pre_start + 10u} {-pre_span} 14.1u 0
+                                18.7u 0 18.8u {-vth_span} 21u {-vth_span}
+                                24u {vth_span} 27u {-vth_span})
Rvth     vth_source vth      2k
Cvth     vth        0        0.5p

* ----------------------------------------------------------------------------
* Sensor and charge injection
* ----------------------------------------------------------------------------

Cdet     in         0        100f
Vbias_sensor sensor_anode 0  -1
Dleak    sensor_anode in     leakage
.model leakage d(is=100p n=1 xti=0 eg=1e-3 cjo=0 rs=0)

* Cinj is kept small because IN moves a little after each pulse and at
* every logic edge, and the current that Cinj draws back must stay under
* the 0.2 nA and 15 electrons that mark a charge pulse in the record. The source falls by Q/Cinj in
* 10 ns and draws the charge out of IN
Vq       q_source   0        PWL(0 0 {q_at} 0 {q_at + 10n} {-q_gain / cinj})
Rq       q_source   q_drive  50
Cinj     q_drive    q_meter  {cinj}
Viq      in         q_meter  0

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

Xpixel   in csa_out vth ibias clk code4 code3 code2 code1 code0 half rst done hit vdd vss pixel

* Counter load
Xhit_load hit vss vss vdd vdd hit_load sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Trim search logic
* ----------------------------------------------------------------------------

.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model search     d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"] delay=100p

Ain      [clk rst_n hit] [clk_d rst_n_d comp_d] to_logic
Asearch  [clk_d rst_n_d comp_d] [t4_d t3_d t2_d t1_d t0_d half_d rst_d done_d] search
Aout     [t4_d t3_d t2_d t1_d t0_d half_d rst_d done_d]
+        [t4_a t3_a t2_a t1_a t0_a half_a rst_a done_a] to_analog

* Output buffers, and multiplexers that let the bench hold the channel
Xmux4    t4_a   level_high bench vss vss vdd vdd code4 sky130_fd_sc_hd__mux2_1
Xmux3    t3_a   level_low  bench vss vss vdd vdd code3 sky130_fd_sc_hd__mux2_1
Xmux2    t2_a   level_low  bench vss vss vdd vdd code2 sky130_fd_sc_hd__mux2_1
Xmux1    t1_a   level_low  bench vss vss vdd vdd code1 sky130_fd_sc_hd__mux2_1
Xmux0    t0_a   level_low  bench vss vss vdd vdd code0 sky130_fd_sc_hd__mux2_1
Xmuxh    half_a level_low  bench vss vss vdd vdd half  sky130_fd_sc_hd__mux2_1
Xmuxr    rst_a  level_low  bench vss vss vdd vdd rst   sky130_fd_sc_hd__mux2_1
Xbufd    done_a vss vss vdd vdd done  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(vdd) v(hit) v(vth) v(vref) v(done) v(csa_out) i(Viq) v(rst) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 2n 27.6u

* Split the record
let untrimmed = (time ge 3.5u) * (time le 14u)
let first_untrimmed = length(time) - mean(time ge 3.5u) * length(time)
let last_untrimmed = first_untrimmed + mean(untrimmed) * length(time) - 1
let first_trimmed = length(time) - mean(time ge 14.3u) * length(time)
let last_sample = length(time) - 1
let vth_above_ref = v(vth) - v(vref)

let cal_time = time[first_trimmed,last_sample]
let cal_vdd = v(vdd)[first_trimmed,last_sample]
let cal_hit = v(hit)[first_trimmed,last_sample]
let cal_vth = vth_above_ref[first_trimmed,last_sample]
let cal_done = v(done)[first_trimmed,last_sample]
let cal_out = v(csa_out)[first_trimmed,last_sample]
let cal_iq = i(Viq)[first_trimmed,last_sample]
let cal_rst = v(rst)[first_trimmed,last_sample]
let cal_trim4 = v(code4)[first_trimmed,last_sample]
let cal_trim3 = v(code3)[first_trimmed,last_sample]
let cal_trim2 = v(code2)[first_trimmed,last_sample]
let cal_trim1 = v(code1)[first_trimmed,last_sample]
let cal_trim0 = v(code0)[first_trimmed,last_sample]

let pre_time = time[first_untrimmed,last_untrimmed]
let pre_vdd = v(vdd)[first_untrimmed,last_untrimmed]
let pre_hit = v(hit)[first_untrimmed,last_untrimmed]
let pre_vth = vth_above_ref[first_untrimmed,last_untrimmed]
set record = $curplot

* Trimmed ramps
setplot new
let time = {$record}.cal_time
let vdd = {$record}.cal_vdd
let hit = {$record}.cal_hit
let vth = {$record}.cal_vth
let done = {$record}.cal_done
let csa_out = {$record}.cal_out
let iq = {$record}.cal_iq
let rst = {$record}.cal_rst
let trim4 = {$record}.cal_trim4
let trim3 = {$record}.cal_trim3
let trim2 = {$record}.cal_trim2
let trim1 = {$record}.cal_trim1
let trim0 = {$record}.cal_trim0
setscale time
wrdata calibration.data vdd hit vth done csa_out iq rst trim4 trim3 trim2 trim1 trim0

* Untrimmed ramps at code 16, half off, amplifier working
setplot new
let time = {$record}.pre_time
let vdd = {$record}.pre_vdd
let hit = {$record}.pre_hit
let vth = {$record}.pre_vth
setscale time
wrdata calibration_pre.data vdd hit vth
.endc

.end
