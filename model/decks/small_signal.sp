small-signal blocks of the pixel model
* ============================================================================
* small_signal.sp        operating point, AC and noise of the amplifier
* ============================================================================
* The model bench puts the corner's header, the cells and the resistor copy
* of the channel in front of this deck, and prints device probes in place
* of the line that reads only the word probes, in capitals.
* The clocked reference is replaced by its resistor, as in the noise bench.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param cdet  = 100f
.param ileak = 100p

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
Vsupply vdd   0     {vdd}
Iref    vdd   ibias 1u
Vclock  clk   0     0
Vreset  rst   0     0

* threshold line, the step above the global reference as in the pulse benches
Vref_supply vref_supply 0 {vdd}
Xref       vref    vref_supply 0 global_reference
Vthreshold vth_src vref {vth_step}
Rline      vth_src vth 2k
Cline      vth     0   0.5p

* sensor
* The leakage runs through a forward diode whose far end is held at AC
* ground, because ngspice gives a reverse-biased diode almost no shot noise.
.model sensor_leak d is=1p n=4 xti=0 eg=1e-3 cjo=0
Cdet    in      0        {cdet}
Dleak   in      leak     sensor_leak
Cleak   leak    0        10n
Ileak   leak    bias_neg {ileak}
Vbias   bias_neg 0       -1

* AC current into the input
Isignal 0 in dc 0 ac 1

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
Xcopy in out out vth ibias clk rst vdd vgf vdd 0 pixel_resistor

* Held feedback gate
* With done high only the junctions' gmin and the isolator's sub-femtoampere
* current set Mf's gate, and the operating point puts it 0.1 to 0.2 V below
* vgf at tt and ss, which no bench reaches after the gate's opening. The
* inductor pins the gate to vgf at DC, as the hold leaves it, and is open
* across the AC and noise band, where it adds no noise.
Lhold   vgf   xcopy.xcsa.vgm  1e12

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
print v(in) v(out) v(vgf) v(xcopy.vcasn) v(xcopy.vcasp) v(xcopy.vbp) v(xcopy.vbd) v(xcopy.vbt) > op.txt
PROBES

* Noise goes first, because a save list leaves it no vectors
noise v(out) isignal dec 20 1k 1G 1
setplot noise1
wrdata noise.data onoise_spectrum
setplot noise2
print all > noise_terms.txt

ac dec 20 1k 1G
wrdata transfer.data v(in) v(out) v(xcopy.xcsa.vgm)

* Noise at other sensors, for the model's predictions. Each noise run adds
* a spectrum plot and an integrated one, numbered on from noise1 and noise2.
alterparam cdet = 50f
alterparam ileak = 100p
reset
noise v(out) isignal dec 20 1k 1G 1
setplot noise4
echo point cdet 50f ileak 100p >> points.txt
print onoise_total >> points.txt

alterparam cdet = 200f
alterparam ileak = 100p
reset
noise v(out) isignal dec 20 1k 1G 1
setplot noise6
echo point cdet 200f ileak 100p >> points.txt
print onoise_total >> points.txt

alterparam cdet = 300f
alterparam ileak = 100p
reset
noise v(out) isignal dec 20 1k 1G 1
setplot noise8
echo point cdet 300f ileak 100p >> points.txt
print onoise_total >> points.txt

alterparam cdet = 100f
alterparam ileak = 0
reset
noise v(out) isignal dec 20 1k 1G 1
setplot noise10
echo point cdet 100f ileak 0 >> points.txt
print onoise_total >> points.txt

alterparam cdet = 100f
alterparam ileak = 1n
reset
noise v(out) isignal dec 20 1k 1G 1
setplot noise12
echo point cdet 100f ileak 1n >> points.txt
print onoise_total >> points.txt

* Noise of the load bias line behind its filter, at the operating point
alterparam ileak = 100p
reset
noise v(xcopy.vbp) isignal dec 20 1k 1G 1
setplot noise13
wrdata bias_noise.data onoise_spectrum
.endc
.end
