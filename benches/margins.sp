saturation margins of the amplifier devices
* ============================================================================
* margins.sp                 cascode margins at baseline and peak
* ============================================================================
* Device probes follow the schematic names, which an extracted netlist
* renumbers.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param qe     = 1.602176634e-19
.param cinj   = 10f
.param charge = 10000

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vdd    vdd     0       PWL(0 0 1u {vdd})
Vss    vss     0       0
Ibias  vdd     ibias   1u
Vclk   clk_s   0       PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk   clk_s   clk     50

* Trim code 16, half off
Vhigh  high    0       {vdd}
Vlow   low     0       0
Rc4    high    code4   1k
Rc3    low     code3   1k
Rc2    low     code2   1k
Rc1    low     code1   1k
Rc0    low     code0   1k
Rhalf  low     half    1k

Vrst   rst_s   0       PWL(0 {vdd} 3u {vdd} 3.001u 0)
Rrst   rst_s   rst     50
Vdone  done_s  0       PWL(0 0 4u 0 4.001u {vdd})
Rdone  done_s  done    50

Vvth   vth_s   0       0.68
Rvth   vth_s   vth     2k
Cvth   vth     0       0.5p

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------

Cdet   in      0       100f
Vsub   sub     0       -1
Dleak  sub     in      sensor
.model sensor D(IS=100p N=1 XTI=0 EG=1e-3 CJO=0)

Vq     qs_src  0       PWL(0 0 5u 0 5.01u {-charge*qe/cinj})
Rq     qs_src  qs      50
Cinj   qs      qm      {cinj}
Vamm   in      qm      0

* ----------------------------------------------------------------------------
* Pixel
* ----------------------------------------------------------------------------

Xpixel in out vth ibias clk code4 code3 code2 code1 code0 half rst done hit vdd vss pixel
Xload  hit vss vss vdd vdd hit_buf sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Devices in the column order that measure.py expects: M1, M2, M3, M4 and
* the sink of the PMOS cascode bias
save v(out) i(vamm) v(xpixel.vcasp) v(xpixel.vbp)
+ @m.xpixel.xcsa.xm1.msky130_fd_pr__nfet_01v8[vds]       @m.xpixel.xcsa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpixel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]       @m.xpixel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpixel.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]       @m.xpixel.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpixel.xcsa.xm4a.msky130_fd_pr__pfet_01v8[vds]      @m.xpixel.xcsa.xm4a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpixel.xbias.xcore.xncp.msky130_fd_pr__nfet_01v8[vds] @m.xpixel.xbias.xcore.xncp.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 5.6u 4.5u 1n
wrdata margins.data v(out) i(vamm)
+ @m.xpixel.xcsa.xm1.msky130_fd_pr__nfet_01v8[vds]       @m.xpixel.xcsa.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpixel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds]       @m.xpixel.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpixel.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]       @m.xpixel.xcsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xpixel.xcsa.xm4a.msky130_fd_pr__pfet_01v8[vds]      @m.xpixel.xcsa.xm4a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpixel.xbias.xcore.xncp.msky130_fd_pr__nfet_01v8[vds] @m.xpixel.xbias.xcore.xncp.msky130_fd_pr__nfet_01v8[vdsat]
let vcasp_level = v(xpixel.vcasp)[0]
let vbp_level = v(xpixel.vbp)[0]
print vcasp_level vbp_level
.endc

.end
