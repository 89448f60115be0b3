Pixel channel, whole circuit: trim search, threshold step and one hit

* ============================================================================
* channel.sp                 whole-channel count and idle transient
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice
.include global_reference.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param cinj     = 2f
.param q_hit    = {2800 * 1.602176634e-19}
.param vth_step = 28m

* ----------------------------------------------------------------------------
* Supply, bias and clock
* ----------------------------------------------------------------------------

Vsupply  vdd_source 0        PWL(0 0 1u {vdd})
Vidd     vdd_source vdd      0
Vss      vss        0        0
Ibias    vdd        ibias    1u

Vclock   clk_source 0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclock   clk_source clk      50

* Release sits on a falling clock edge, so the search starts 50 ns later
Vrst_n   rst_n_source 0      PWL(0 0 3u 0 3.001u {vdd})
Rrst_n   rst_n_source rst_n  50

* ----------------------------------------------------------------------------
* Threshold
* ----------------------------------------------------------------------------

Vref_supply vref_supply 0    {vdd}
Xref     vref vref_supply 0  global_reference
Vstep    vth_source vref     PWL(0 0 8u 0 8.01u {vth_step})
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
* 10 ns and draws the hit's charge out of IN
Vq       q_source   0        PWL(0 0 10u 0 10.01u {-q_hit / cinj})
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

* Output buffers
Xbuf4    t4_a   vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
Xbuf3    t3_a   vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
Xbuf2    t2_a   vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
Xbuf1    t1_a   vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
Xbuf0    t0_a   vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
Xbufh    half_a vss vss vdd vdd half  sky130_fd_sc_hd__buf_1
Xbufr    rst_a  vss vss vdd vdd rst   sky130_fd_sc_hd__buf_1
Xbufd    done_a vss vss vdd vdd done  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) i(Vidd) v(clk) v(rst_n) v(done) v(hit) v(csa_out) i(Viq) v(vth) v(vref)
tran 2n 17.5u
let vth_above_ref = v(vth) - v(vref)
set wr_singlescale
set wr_vecnames
wrdata channel.data v(vdd) i(Vidd) v(clk) v(rst_n) v(done) v(hit) v(csa_out) i(Viq) vth_above_ref
rusage totcputime
.endc

.end
