* ============================================================================
* repbias.spice             replica bias and clocked feedback reference
* ============================================================================

* ----------------------------------------------------------------------------
* Bias core, switched-capacitor node brought out as sc
* ----------------------------------------------------------------------------

.subckt repbias_core ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd vss sc

* Reference input and baseline replica
* The M1 replica is a stack of three W 4, L 1 devices at 1 uA, which holds
* M1's density and tracks M1's gate-source voltage within 1.5 mV over the
* corners (a single narrow device drifts by 16 mV). The level shifter on top
* gives the pin its diode and keeps vbl a separate node.
XMlv  ibias   ibias   vbl     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMla  vbl     vbl     bl1     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlb  bl1     vbl     bl2     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlc  bl2     vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sinks from vbl
XNbp  bpraw   vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=1.2  L=15   ad=0.348 as=0.348 pd=2.98 ps=2.98
XNbd  vbd     vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=1.7  L=12   ad=0.493 as=0.493 pd=3.98 ps=3.98
XNcp  cpraw   vbl     vss     vss  sky130_fd_pr__nfet_01v8 W=0.56 L=15   ad=0.162 as=0.162 pd=1.7 ps=1.7

* Load source bias
* Ten units of M4 in series at 100 nA copy the gate voltage of one unit at
* 1 uA, so the six parallel units of M4 carry 6 uA.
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
* The diode's own 1/gm, a long transmission gate and 100 fF put the corner
* near 700 kHz, below the band where the diode noise would reach M4. Each
* filter capacitor sits on the rail from which its diode pulls the node hard,
* so the node settles at start-up without slewing on the branch current.
XTbpn  bpraw   vdd     vbp     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XTbpp  bpraw   vss     vbp     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XCbp  vbp     vss     sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* NMOS cascode bias
XPcn  cnraw   bpraw   vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcna cnraw   cnraw   cn1     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=6    ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcnb cn1     cnraw   cn2     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcnc cn2     cnraw   vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XTcnn  cnraw   vdd     vcasn   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XTcnp  cnraw   vss     vcasn   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XCcn  vcasn   vdd     sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* PMOS cascode bias
XPcpa cp1     cp1     vdd     vdd  sky130_fd_pr__pfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcpb cpraw   cpraw   cp1     cp1  sky130_fd_pr__pfet_01v8 W=4    L=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
XTcpn  cpraw   vdd     vcasp     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XTcpp  cpraw   vss     vcasp     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XCcp  vcasp   vss     sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* Discriminator and DAC biases
XPbd  vbd     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbt  vbt     vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=5    ad=0.29 as=0.29 pd=2.58 ps=2.58
XNbt  vbt     vbt     vss     vss  sky130_fd_pr__nfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* PTAT reference
* ----------------------------------------------------------------------------
* Both NMOS sides run in weak inversion with bulk at vss, so sc settles at
* UT ln 8 and the current is UT ln 8 f Cref.
XNa   ng      ng      vss     vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb0  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb1  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb2  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb3  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb4  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb5  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb6  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb7  vp      ng      sc      vss  sky130_fd_pr__nfet_01v8 W=4    L=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XPa0  vp      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPa1  vp      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb0  ng      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb1  ng      vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold capacitor
* Four times Cref keeps the ripple on sc near 11 mV, which moves the mean
* current by about 1%.
XCsh  sc      vss     sky130_fd_pr__cap_mim_m3_1 W=11  L=11

* Start-up
* The sense device pulls ks low once ng carries current. With ng at vss the
* injector pulls vp down and lifts ng, which leaves the zero-current state.
XSs   ks      ng      vss     vss  sky130_fd_pr__nfet_01v8 W=8    L=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XSl   ks      vbd     vdd     vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42 ps=1.42
XSi   vp      ks      ng      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Feedback gate replica
* ----------------------------------------------------------------------------
* Half the reference current feeds eight copies of Mf with their sources at
* vbl, so each carries the saturation current that Mf sees at the baseline.
XPf   vgf     vp      vdd     vdd  sky130_fd_pr__pfet_01v8 W=1    L=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfr0 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr1 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr2 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr3 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr4 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr5 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr6 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfr7 vgf     vgf     vbl     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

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
* 63 fF (5.6 um squared at 2 fF/um2) sets I_s near 2 nA per Mf copy, which
* puts tau_f near 115 ns at 100 pA and above 105 ns with no leakage.
XSwa  ct      phase1  sc      vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSwb  ct      phase2  vss     vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCref ct      vss     sky130_fd_pr__cap_mim_m3_1 W=5.45 L=5.45

.ends repbias
