amplifier alone: conversion gain for 1,000 electrons
* ============================================================================
* csa.sp                    gain of the amplifier on its own biases
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/csa.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param qe     = 1.602176634e-19
.param cinj   = 10f
.param charge = 1000

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vdd    vdd     0       PWL(0 0 1u {vdd})

* Reset, released after the biases have settled
Vrst   rst_s   0       PWL(0 {vdd} 2u {vdd} 2.001u 0)
Rrst   rst_s   rst     50
Vdone  done_s  0       PWL(0 0 3u 0 3.001u {vdd})
Rdone  done_s  done    50

* Load source bias, one M4 unit at 1 uA for 6 uA in the amplifier
Ibp    vbp     0       1u
XMbp   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbp    vbp     vdd     100f

* NMOS cascode bias, the replica bias's 32 um stack at 0.5 uA
Icn    vdd     vcasn   0.5u
XMcna  vcasn vcasn cn1 0 sky130_fd_pr__nfet_01v8 W=0.5 L=6  ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcnb  cn1   vcasn cn2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcnc  cn2   vcasn 0   0 sky130_fd_pr__nfet_01v8 W=0.5 L=6  ad=0.145 as=0.145 pd=1.58 ps=1.58
Ccn    vcasn   vdd     100f

* PMOS cascode bias
* The replica bias holds vcasp within 0.1 V of vss, where its sink runs in
* triode, so a pull-down resistor stands in for it.
Rcp    vcasp   0       100k
Ccp    vcasp   0       50f

* Feedback gate, eight Mf copies on a copy of M1 at the amplifier current
* The copies have Mf's own size, as in the replica bias. The plain M1 copy
* sits about 5 mV below the bias's cascoded replica, and 18 nA puts vgf
* 0.48 V above IN at typical.
Iin    vdd     inr     6u
XM1r   inr inr 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Igf    vdd     vgf     18n
XMf0   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf1   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf2   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf3   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf4   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf5   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf6   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMf7   vgf vgf inr 0 sky130_fd_pr__nfet_01v8 W=3.36 L=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------

* Leakage as a reverse-biased diode, as in the pulse bench
Cdet   in      0       100f
Vsub   sub     0       -1
Dleak  sub     in      sensor
.model sensor D(IS=100p N=1 XTI=0 EG=1e-3 CJO=0)

* One 10 ns charge ramp at 4 us
Vq     q       0       PWL(0 0 4u 0 4.01u {-charge*qe/cinj})
Rq     q       qs      50
Cinj   qs      in      {cinj}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

* drain and out are joined here, as in the channel
Xcsa   in out out rst done vgf vcasn vcasp vbp vdd 0 csa

* Next stage: the discriminator's input pair at its tail current, and the
* estimated link to it
Itail  vdd     tail    0.75u
XLa    0 out tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLb    0 out tail tail sky130_fd_pr__pfet_01v8_lvt W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Clink  out     0       3f

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear
.save v(out)

.control
set num_threads=1
tran 1n 6u 3u
meas tran baseline avg v(out) from=3.5u to=4u
meas tran peak max v(out) from=4u to=4.6u
let gain_mv_per_ke = (peak - baseline)*1e3
let baseline_v = baseline
print gain_mv_per_ke baseline_v
.endc

.end
