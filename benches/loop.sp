loop gain of the pixel amplifier
* ============================================================================
* loop.sp                    Tian probe in the amplifier feedback loop
* ============================================================================
* The probe sits between the cascode output (drain) and the node of Cf, Mf
* and the discriminator input (out). As in the noise bench, the clocked
* reference is replaced by a poly resistor of 1/(f Cref) for the AC runs, and
* a clocked copy checks that both sit at the same vgf and baseline.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../circuits/pixel.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param fclk  = 10e6
* Cref as drawn in repbias (4.22 um square) and the stand-in's length from
* the kit's own capacitance and sheet-resistance parameters at this corner
.param cref  = {sw_cap_mim_ca * (4.22 + sw_cap_mim_dw * 1e6) * (4.22 + sw_cap_mim_dw * 1e6)}
.param rsc_w = 1
.param rsc_l = {rsc_w / (sw_sky130_fd_pr__res_high_po_rs * fclk * cref) - 0.247}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
Vsupply vdd 0 {vdd}
Iref_a  vdd ibias_a 1u
Iref_b  vdd ibias_b 1u
Vclock  clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclock  clk_src clk 50
Vreset  rst 0 0
Vhigh   one 0 {vdd}
Vlow    zero 0 0

Vthreshold vth_src 0 0.45
Rline_a vth_src vth_a 2k
Cline_a vth_a 0 0.5p
Rline_b vth_src vth_b 2k
Cline_b vth_b 0 0.5p

* sensor, 100 fF and 100 pA on each copy
Cdet_a  in_a 0 100f
Ileak_a in_a 0 100p
Cdet_b  in_b 0 100f
Ileak_b in_b 0 100p

* Tian probe
Vprobe  drain_b out_b dc 0 ac 1
Iprobe  0 drain_b dc 0 ac 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
Xclocked in_a out_a vth_a ibias_a clk one zero zero zero zero zero rst hit_a vdd 0 pixel
Xload_a  hit_a 0 0 vdd vdd hitbuf_a sky130_fd_sc_hd__buf_1

Xcsa_b   in_b drain_b out_b rst vgf_b vcasn_b vcasp_b vbp_b vdd 0 csa_core
Xbias_b  ibias_b clk vgf_b vbl_b vcasn_b vcasp_b vbp_b vbd_b vbt_b vdd 0 sc_b repbias_core
Xrsc_b   sc_b 0 0 sky130_fd_pr__res_high_po w={rsc_w} l={rsc_l}
Xdisc_b  out_b vth_b trim_p_b trim_n_b vbd_b hit_b vdd 0 disc
Xdac_b   one zero zero zero zero zero trim_p_b trim_n_b vbt_b vdd 0 trimdac
Xload_b  hit_b 0 0 vdd vdd hitbuf_b sky130_fd_sc_hd__buf_1
Cw_in_b  in_b  0 2f
Cw_out_b out_b 0 3f
Cw_vgf_b vgf_b 0 5f


* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_a) v(out_b) v(xclocked.vgf) v(vgf_b) v(drain_b) i(vprobe)

tran 0.5n 7u
wrdata loop_bias.data v(xclocked.vgf) v(vgf_b) v(out_a) v(out_b)

ac dec 20 1k 10G
let probe_current_v = i(vprobe)
let probe_voltage_v = v(drain_b)

alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1k 10G
let probe_current_i = i(vprobe)
let probe_voltage_i = v(drain_b)
let a = ac1.probe_current_v
let b = ac1.probe_voltage_v
wrdata loop.data a b probe_current_i probe_voltage_i
.endc
.end
