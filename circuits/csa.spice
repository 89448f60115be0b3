* ============================================================================
* csa.spice                 charge-sensitive amplifier of the pixel
* ============================================================================

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
* The cascode drain and the node of Cf, Mf and the reset are separate ports,
* joined by the level above. The loop bench breaks the loop between them.

.subckt csa in drain out rst done vgf vcasn vcasp vbp vdd vss

* Input branch
* M1 is 8 um2 for offset and flicker noise, and sits in moderate inversion
* at 6 uA so that its gm sets the white noise and the rise time.
XM1   n1    in    vss   vss  sky130_fd_pr__nfet_01v8 W=8    L=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   drain vcasn n1    vss  sky130_fd_pr__nfet_01v8 W=4    L=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
XM3   drain vcasp n2    vdd  sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Load source
* Six parallel units match the units of the vbp diode stack. L 2 holds the
* gm of the load well below that of M1.
XM4a  n2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XM4b  n2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XM4c  n2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XM4d  n2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XM4e  n2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XM4f  n2    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8 W=1    L=2    ad=0.29 as=0.29 pd=2.58  ps=2.58

* Feedback capacitor
* Two 2.75 um plates in series give 8.4 fF at typical, which centres the
* drawn gain in 16 to 26 mV/ke over the cap corners and the low-capacitor
* crossings; at 2.63 um the drawn cell reached 26.6 mV/ke at ss 1.71 V
* -20 C with low capacitors. In series each plate is twice as large, which
* halves the share of the edge term dw in Cf. Both top plates face the
* floating middle node.
XCfa  mid   out   sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75
XCfb  mid   in    sky130_fd_pr__cap_mim_m3_1 W=2.75 L=2.75

* Feedback transistor
* Mf runs in deep weak inversion, where its threshold mismatch enters
* tau_f as exp(dVth/nUT). Against the mean of its ten replicas it keeps
* a sigma of ln I of about 0.1 at W 3.36, against 0.46 at W 0.42 (120
* samples at tt). L 0.5 keeps the device out of the kit's long-channel bins,
* whose charge at L 1 and more raised the small-signal gain and broke
* linearity.
XMf   out   vgm   in    vss  sky130_fd_pr__nfet_01v8 W=3.36 L=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3

* Reset across Cf
* The switch is split at the middle node of Cf, so the reset also clears
* that node and gives it a DC path.
XMra  out   rst   mid   vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMrb  mid   rst   in    vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
XMrd  in    rst_n in    vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
* The middle-node dummy takes back the half channels that both switches
* leave there, which would otherwise step csa_out by about 67 mV.
XMrm  mid   rst_n mid   vss  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26

* Reset complement
XMin  rst_n rst   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMip  rst_n rst   vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26

* Feedback gate hold
* vgm follows the replica's vgf through the gate until the search is done
* and then keeps its charge, so Cgc lifts Mf's gate by about a quarter of
* each output step for the whole return instead of decaying through the
* replicas' diodes. The two long inverters slow both gate edges to let
* most of the switches' channel charge flow back to vgf. The opening step
* on vgm is then about 1 mV on the schematic and 0.3 mV or less drawn;
* with fast edges it was 1 to 3 mV.
XMdn  done_n done   vss   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=4    ad=0.12 as=0.12 pd=1.42  ps=1.42
XMdp  done_n done   vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=4    ad=0.12 as=0.12 pd=1.42  ps=1.42
XMen  done_d done_n vss   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=4    ad=0.12 as=0.12 pd=1.42  ps=1.42
XMep  done_d done_n vdd   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=4    ad=0.12 as=0.12 pd=1.42  ps=1.42
XMgn  vgm   done_n vgf   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMgp  vgm   done_d vgf   vdd  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* Isolator
* Two diode-connected p-channel devices back to back, in a well of their
* own at vgf, hold vgm at vgf against the junction leakage of the gate's
* drains (0.03, 0.3 and 0.01 mV at tt, ss and ff) and still keep the hold
* for 13 ms, 15 s and 0.1 ms with the 40 fF of vgm. At L 1 they held
* vgm 2.5 mV low at tt and lost it at ss; at L 0.15 they let go of the
* coupling within 3 us at ff.
XMia  vgm   vgm    vgf   vgf  sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42
XMib  vgf   vgf    vgm   vgf  sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.12 as=0.12 pd=1.42  ps=1.42

* Feedback gate coupling
* Cgc against Cgf, Mf's gate and the switches sets the coupling fraction.
XCgf  vgm   vss   sky130_fd_pr__cap_mim_m3_1 W=3.2  L=3.2
XCgc  vgm   out   sky130_fd_pr__cap_mim_m3_1 W=1.85 L=1.85

.ends csa
