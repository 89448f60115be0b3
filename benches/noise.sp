noise bench of the pixel amplifier
* ============================================================================
* noise.sp                    amplifier noise at the discriminator input
* ============================================================================
* ngspice has no periodic noise analysis, so the clocked reference of the
* replica bias is replaced in the noise copy by a kit poly resistor of
* 1/(f Cref). A clocked copy runs beside it in the transient, and the
* measurement fails unless both copies sit at the same vgf and baseline.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include ../circuits/pixel.spice
.include resistor_copy.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param cinj    = 10f
.param qe      = 1.602176634e-19
.param vpulse  = {1000 * qe / cinj}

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

* threshold line at a fixed level, off during the noise run
Vthreshold vth_src 0 0.45
Rline_a vth_src vth_a 2k
Cline_a vth_a 0 0.5p
Rline_b vth_src vth_b 2k
Cline_b vth_b 0 0.5p

* sensor of the clocked copy, silent leakage
Cdet_a  in_a 0 100f
Ileak_a in_a 0 100p

* sensor of the noise copy
* The leakage runs through a forward diode whose far end is held at AC
* ground, because ngspice gives a reverse-biased diode almost no shot noise.
* Its ideality of 4 keeps its own 1 GOhm shunt small against Mf.
.model sensor_leak d is=1p n=4 xti=0 eg=1e-3 cjo=0
Cdet_b  in_b 0 100f
Dleak_b in_b leak_b sensor_leak
Cleak_b leak_b 0 10n
Ileak_b leak_b bias_neg 100p
Vbias   bias_neg 0 -1

* charge pulse into the noise copy
Vcharge charge_src 0 dc 0 ac 1 pwl(0 0 7u 0 7.01u {-vpulse})
Rcharge charge_src charge 50
Cinj    charge inj {cinj}
Vq      in_b inj 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
Xclocked in_a out_a vth_a ibias_a clk one zero zero zero zero zero rst zero hit_a vdd 0 pixel
Xload_a  hit_a 0 0 vdd vdd hitbuf_a sky130_fd_sc_hd__buf_1

Xcopy_b  in_b out_b out_b vth_b ibias_b clk rst one vgf_b vdd 0 pixel_resistor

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

* The noise run goes first, because a save list leaves it no vectors
noise v(out_b) vcharge dec 20 1k 1G 1
setplot noise1
wrdata noise.data onoise_spectrum

* Integrated noise of each device
setplot noise2
print all > noise_terms.txt

save v(out_a) v(out_b) v(xclocked.vgf) v(vgf_b) i(vq)
tran 0.5n 9u
let iq = i(vq)
wrdata noise_gain.data v(out_b) iq
wrdata noise_bias.data v(xclocked.vgf) v(vgf_b) v(out_a) v(out_b)
.endc
.end
