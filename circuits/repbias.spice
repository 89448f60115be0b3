* ============================================================================
* repbias.spice             replica bias and clocked feedback reference
* ============================================================================

* ----------------------------------------------------------------------------
* Bias core, switched-capacitor node brought out as sc
* ----------------------------------------------------------------------------

.subckt repbias_core ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss sc

* Reference input and density replica
* A stack of three W 4, L 1 devices at 1 uA holds M1's current density and
* sets vbl for the sinks below. vbl is not IN: it sits 5 to 8 mV above IN
* at the CI corners and moves by 16 mV against it over temperature, so the
* Mf replicas take their sources from the input replica instead. The level
* shifter on top gives the pin its diode and keeps vbl a separate node.
XMlv  ibias   ibias   vbl     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMla  vbl     vbl     bl1     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlb  bl1     vbl     bl2     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlc  bl2     vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sinks from vbl
* Nbp at W 1 L 15 draws about 90 nA, which the load stack turns into
* 6.0 uA in M1 at typical. Ncp feeds the PMOS cascode diode with 35 nA.
XNbp  bpraw   vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=15   ad=0.29  as=0.29  pd=2.58 ps=2.58
XNbd  vbd     vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=1.7  L=12   ad=0.493 as=0.493 pd=3.98 ps=3.98
XNcp  cpraw   vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58

* Load source bias
* Ten units of M4 in series at the Nbp current give the gate voltage of one
* unit at about ten times that current, so the six parallel units of M4
* carry 6 uA.
XPbp0 bp1     bpraw   vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp1 bp2     bpraw   bp1     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp2 bp3     bpraw   bp2     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp3 bp4     bpraw   bp3     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp4 bp5     bpraw   bp4     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp5 bp6     bpraw   bp5     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp6 bp7     bpraw   bp6     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp7 bp8     bpraw   bp7     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp8 bp9     bpraw   bp8     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbp9 bpraw   bpraw   bp9     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load bias filter
* The diode's own 1/gm, an L 8 transmission gate and 100 fF keep the
* diode noise off M4, and still settle within 2 us of the supply ramp at
* every corner; with L 20 the baseline at ss was still moving at 4 us. A
* hold of vbp inside the amplifier, shorted during the reset, moved the
* baseline by up to 4 mV for microseconds after each release, which the
* search then trimmed against. Half the mirror ratio without that hold
* raised the line's noise, because the stack's own 1/gm is part of the
* filter.
* Each filter capacitor sits on the rail from which its diode pulls the
* node hard, so the node settles at start-up without slewing on the
* branch current.
XTbpn  bpraw   vdd     vbp     vss  sky130_fd_pr__nfet_01v8 W=0.5  L=8    ad=0.145 as=0.145 pd=1.58 ps=1.58
XTbpp  bpraw   vss     vbp     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=8    ad=0.145 as=0.145 pd=1.58 ps=1.58
XCbp  vbp     vss     sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* NMOS cascode bias
* Two vbd copies (0.5 uA) into a 32 um long stack put vcasn near 1.09 V,
* so M1's drain sits near 0.34 V and M1 sees a drain voltage close to that
* of the diode-connected replicas of the global reference. The branch is
* fed from vbd, not from the slow load bias. W 0.5 is the narrowest long
* device that the kit's ss models accept.
* The filter's gate is L 1 because near 1.1 V the n-channel half of an
* L 4 gate is off when cold, and vcasn then took 4.3 us to settle at ss.
* The line's noise at the output stays near 11 e at ff either way.
XPcn0 cnraw   vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XPcn1 cnraw   vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29  as=0.29  pd=2.58 ps=2.58
XNcna cnraw   cnraw   cn1     vss  sky130_fd_pr__nfet_01v8 W=0.5  L=6    ad=0.145 as=0.145 pd=1.58 ps=1.58
XNcnb cn1     cnraw   cn2     vss  sky130_fd_pr__nfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XNcnc cn2     cnraw   vss     vss  sky130_fd_pr__nfet_01v8 W=0.5  L=6    ad=0.145 as=0.145 pd=1.58 ps=1.58
XTcnn  cnraw   vdd     vcasn   vss  sky130_fd_pr__nfet_01v8 W=0.5  L=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
XTcnp  cnraw   vss     vcasn   vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
XCcn  vcasn   vdd     sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* PMOS cascode bias
* One long diode below vdd, two W 0.5 L 20 in series. Its regular PMOS
* threshold, less the lvt threshold of M3 with its body effect, leaves M4
* 0.47 to 0.69 V of drain-source voltage at the CI corners, and its sink
* sits at 0.47 to 0.74 V, well in saturation. Two stacked W 4 diodes put
* vcasp near vss and the sink in triode. The line adds under 1 e of
* noise, so its filter gate is short (L 1); at L 20 vcasp took 6.5 us to
* settle after a fast supply ramp.
XPcpa cp1     cpraw   vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XPcpb cpraw   cpraw   cp1     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XTcpn  cpraw   vdd     vcasp     vss  sky130_fd_pr__nfet_01v8 W=0.5  L=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
XTcpp  cpraw   vss     vcasp     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=1    ad=0.145 as=0.145 pd=1.58 ps=1.58
XCcp  vcasp   vss     sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* Discriminator bias
XPbd  vbd     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC bias
* The DAC unit gates load vbt with about 1.2 pF. Four vbd copies (0.8 uA)
* into ten diode units charge it. An 80 nA branch left the DAC at a tenth
* of its range for the first 10 us.
XPbt0 vbt     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbt1 vbt     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbt2 vbt     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbt3 vbt     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt0 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt1 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt2 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt3 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt4 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt5 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt6 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt7 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt8 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt9 vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* PTAT reference
* ----------------------------------------------------------------------------
* Both NMOS sides run in weak inversion with bulk at vss, so sc settles at
* UT ln 8 and the current is UT ln 8 f Cref. W 2 L 1 keeps the gate load
* on ng small; larger devices left the reference settling for 5 us after
* the supply ramp, past the start-up limit. A density ratio of 6 cut the
* current by 14 % and took vgf past 4 us.
XNa   ng      ng      vss     vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb0  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb1  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb2  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb3  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb4  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb5  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb6  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb7  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=2    L=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa0  vp      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa1  vp      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb0  ng      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb1  ng      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold capacitor
* Eight MIM units, four times Cref. Each transfer moves sc by a fifth of
* its level, and Csh with the switched Cref settles in about 0.4 us.
XCsh0  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh1  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh2  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh3  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh4  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh5  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh6  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCsh7  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75

* Start-up
* The sense device pulls ks low once ng carries current; at one and a half
* times Na's width it outpulls the 17 to 24 nA load at every corner (ks
* ends at 25 to 34 mV). A wider one turns the injector off while the core
* is still growing and slows the reference. With ng at vss the
* injector pulls vp down and lifts ng, which leaves the zero-current state.
XSs   ks      ng      vss     vss  sky130_fd_pr__nfet_01v8 W=3    L=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
XSl   ks      vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSi   vp      ks      ng      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Input replica
* ----------------------------------------------------------------------------
* A third of the amplifier's input branch, from two M4 units through both
* cascodes into a cascoded diode, so inr follows IN over process, supply
* and temperature (3 to 7 mV above it). Mf's current goes as
* exp((V_source - V_IN)/UT), and vbl moved against IN by 16 mV between
* the corners, which spread tau_f by 1.7 to 1. A one-unit copy with a
* W 1.33 input device tracked IN only within 18 mV, because of its width.
XM4r0 n2r     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4r1 n2r     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3r  inr     vcasp   n2r     vdd  sky130_fd_pr__pfet_01v8_lvt W=2.67 L=0.5  ad=0.774 as=0.774 pd=5.92 ps=5.92
XM2r  inr     vcasn   n1r     vss  sky130_fd_pr__nfet_01v8 W=1.33 L=0.5  ad=0.386 as=0.386 pd=3.24 ps=3.24
XM1r  n1r     inr     vss     vss  sky130_fd_pr__nfet_01v8 W=2.67 L=1    ad=0.774 as=0.774 pd=5.92 ps=5.92

* ----------------------------------------------------------------------------
* Feedback gate replica
* ----------------------------------------------------------------------------
* Half the reference current feeds ten copies of Mf with their sources at
* inr, so each carries the saturation current that Mf sees at the baseline.
* The count sets tau_f, because Cref stays a whole number of MIM units,
* and centres it in the window of the held gate (shortest tau_f near
* 155 ns, return near 6 tau_f).
* The copies have Mf's own size. Their mean has a threshold sigma of
* about 1 mV, and Mf against it a sigma of ln I of about 0.1.
XPf   vgf     vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr0 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr1 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr2 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr3 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr4 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr5 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr6 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr7 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr8 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3
XMfr9 vgf     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3

* Feedback gate start-up
* During the supply ramp inr still sits low, so the replicas pull vgf far
* below its level, and the 10 nA of Pf would then take 3 to 5 us to charge
* the wide replicas' gates. While vgf is low, the sense devices leave ks2
* high, ks3 falls and the injector lifts vgf at microamperes. The short
* sense devices outpull their 10 nA load before vgf reaches its level at
* every CI corner (ks2 settles 15 to 30 mV above inr), so that ks3 returns
* to vdd and the injector is off in operation.
XSgl0 ks2a    vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSgl1 ks2     vbd     ks2a    vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSg0  ks2     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XSg1  ks2     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XSg2  ks2     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XSg3  ks2     vgf     inr     vss  sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
XSnl  ks3     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.5  L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSn   ks3     ks2     inr     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XSgi  vgf     ks3     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends repbias_core

* ----------------------------------------------------------------------------
* Bias with the clocked reference capacitor
* ----------------------------------------------------------------------------

.subckt repbias ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss
Xcore ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss sc repbias_core

* Non-overlapping phases
* Cross-coupled NOR gates with two slow inverters each keep both switches
* open for about 0.5 ns at every edge. Any overlap shorts sc to vss.
XNck  clk_n   clk     vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPck  clk_n   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNnaa nora    clk_n   vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNnab nora    phase2  vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnaa nam     clk_n   vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPnab nora    phase2  nam     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNda1 dla     nora    vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XPda1 dla     nora    vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XNda2 phase1  dla     vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XPda2 phase1  dla     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XNnba norb    clk     vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNnbb norb    phase1  vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPnba nbm     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPnbb norb    phase1  nbm     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb1 dlb     norb    vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdb1 dlb     norb    vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XNdb2 phase2  dlb     vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XPdb2 phase2  dlb     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26

* Switched reference capacitor
* Two MIM units in parallel, the unit of both Cf plates and of Csh, so that
* tau_f, the ratio of Cf to Cref, does not move with the MIM edge term.
XSwa  ct      phase1  sc      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSwb  ct      phase2  vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCrefa ct     vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCrefb ct     vss     sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75

.ends repbias
