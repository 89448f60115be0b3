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
.include resistor_copy.spice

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
Xclocked in_a out_a vth_a ibias_a clk one zero zero zero zero zero rst zero hit_a vdd 0 pixel
Xload_a  hit_a 0 0 vdd vdd hitbuf_a sky130_fd_sc_hd__buf_1

Xcopy_b  in_b drain_b out_b vth_b ibias_b clk rst one vgf_b vdd 0 pixel_resistor

* Held feedback gate
* With done high only the isolator's sub-picoampere current and the
* junctions' gmin set Mf's gate, and the operating point would put it 0.1
* to 0.2 V below vgf, where no pixel is after the gate's opening. A
* noiseless 1 Gohm resistor pins the copy's gate to vgf at DC, as the hold
* leaves it, with a corner near 4 kHz on vgm, below the amplifier's band.
* The clocked copy keeps its gate closed (done low), so that its vgm
* follows vgf while the clocked reference settles in the transient.
Rhold_b  vgf_b        xcopy_b.xcsa.vgm  1g noisy=0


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
