* ============================================================================
* disc.spice                  continuous-time discriminator of the pixel
* ============================================================================

.subckt disc inp inn trim_p trim_n vbd hit vdd vss

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------

* Tail, six copies of the vbd diode (1.5 uA)
XMT1 tail vbd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tail vbd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tail vbd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tail vbd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 tail vbd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 tail vbd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair, two halves per side for a common-centroid layout
* W/L of 5 holds gm/Id near 15 /V, and the LSB is the DAC unit over gm.
* 20 um2 per side is the matching floor and also the most that the
* amplifier output can drive.
XMPA1 trim_n inp tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPA2 trim_n inp tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB1 trim_p inn tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB2 trim_p inn tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Diode loads
XMDA1 trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA2 trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA3 trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA4 trim_n trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB1 trim_p trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB2 trim_p trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB3 trim_p trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB4 trim_p trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled loads
* Three against four diodes sets a gain near four and holds the loop
* gain at 0.75, so the stage never latches and shows no hysteresis.
XMXA1 trim_n trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXA2 trim_n trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXA3 trim_n trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB1 trim_p trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB2 trim_p trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB3 trim_p trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------

* Copies of the diode loads
XMNA1 mirror trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 mirror trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA3 mirror trim_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 comp trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 comp trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 comp trim_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror
XMMA mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMB comp mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clamps of comp
* Each returns the surplus current of the second stage to trim_p once comp
* leaves its middle range, with the sign that opposes the input, so the
* first stage stays near balance and comp has little to travel after a
* long overdrive. Near the trip comp sits only 50 mV above trim_p, so the
* low clamp conducts from comp to trim_p whenever its gate is a threshold
* above trim_p. Gated from the tail, which follows the input level, it drew
* 10 nA there behind the amplifier's baseline and cut the first-stage gain
* from 5 to 2.7 (ss, cold: 2.1). The high clamp is an lvt diode, so it
* holds comp about 0.4 V above trim_p, near enough to the trip for comp to
* come back within 400 ns at ss and 70 C.
XMCH comp comp trim_p vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL trim_p clamp comp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Low clamp gate
* Two diodes at about 12 nA copy the output inverter's threshold (MON) and
* the clamp's own threshold at a far lower density than either works at,
* so the clamp engages about 0.2 V below the trip at every corner and stays
* off at the trip.
XMR1 clamp     vbd       vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 clamp     clamp     clamp_low vss sky130_fd_pr__nfet_01v8 W=4 L=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 clamp_low clamp_low vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Output inverter
* ----------------------------------------------------------------------------

* Pull-up
* A long device with its gate on vss bounds the crossing current to 0.46
* to 0.88 uA over the corners. A pull-up starved from vbd kicked that line
* with the volt swing of its drain each time hit toggled, and vbd feeds the
* amplifier's cascode bias, so csa_out moved by 2 mV.
XMS  starve vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOP hit comp starve vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON hit comp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends disc
