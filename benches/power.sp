supply current of the channel by branch
* ============================================================================
* power.sp                   supply current of the channel by branch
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

Vdd    vdd_src 0       PWL(0 0 1u {vdd})
Vidd   vdd_src vdd     0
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

Vq     qs_src  0       0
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

* Static branches from their device currents, the rest of the supply
* current is switching (clock phases, reset logic) and leakage
save i(Vidd)
+ @m.xpixel.xcsa.xm4a.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xcsa.xm4b.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xcsa.xm4c.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xcsa.xm4d.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xcsa.xm4e.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xcsa.xm4f.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmt1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmt2.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmt3.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmt4.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmt5.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmt6.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmma.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmmb.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xms.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xdisc.xmr1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xmlv.msky130_fd_pr__nfet_01v8[id]
+ @m.xpixel.xbias.xcore.xnbp.msky130_fd_pr__nfet_01v8[id]
+ @m.xpixel.xbias.xcore.xnbd.msky130_fd_pr__nfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpcn0.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpcn1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xncp.msky130_fd_pr__nfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpbt0.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpbt1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpbt2.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpbt3.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xm4r0.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xm4r1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpa0.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpa1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpb0.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpb1.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xpf.msky130_fd_pr__pfet_01v8[id]
+ @m.xpixel.xbias.xcore.xsl.msky130_fd_pr__pfet_01v8[id]
tran 1n 7u 5u 1n
meas tran supply_a avg i(Vidd) from=6u to=7u
let supply_ua = supply_a*1e6
meas tran amplifier_0 avg @m.xpixel.xcsa.xm4a.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran amplifier_1 avg @m.xpixel.xcsa.xm4b.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran amplifier_2 avg @m.xpixel.xcsa.xm4c.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran amplifier_3 avg @m.xpixel.xcsa.xm4d.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran amplifier_4 avg @m.xpixel.xcsa.xm4e.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran amplifier_5 avg @m.xpixel.xcsa.xm4f.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let amplifier_ua = (abs(amplifier_0) + abs(amplifier_1) + abs(amplifier_2) + abs(amplifier_3) + abs(amplifier_4) + abs(amplifier_5))*1e6
meas tran disc_first_0 avg @m.xpixel.xdisc.xmt1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_first_1 avg @m.xpixel.xdisc.xmt2.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_first_2 avg @m.xpixel.xdisc.xmt3.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_first_3 avg @m.xpixel.xdisc.xmt4.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_first_4 avg @m.xpixel.xdisc.xmt5.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_first_5 avg @m.xpixel.xdisc.xmt6.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let disc_first_ua = (abs(disc_first_0) + abs(disc_first_1) + abs(disc_first_2) + abs(disc_first_3) + abs(disc_first_4) + abs(disc_first_5))*1e6
meas tran disc_second_0 avg @m.xpixel.xdisc.xmma.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_second_1 avg @m.xpixel.xdisc.xmmb.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_second_2 avg @m.xpixel.xdisc.xms.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran disc_second_3 avg @m.xpixel.xdisc.xmr1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let disc_second_ua = (abs(disc_second_0) + abs(disc_second_1) + abs(disc_second_2) + abs(disc_second_3))*1e6
meas tran ibias_stack_0 avg @m.xpixel.xbias.xcore.xmlv.msky130_fd_pr__nfet_01v8[id] from=6u to=7u
let ibias_stack_ua = (abs(ibias_stack_0))*1e6
meas tran vbp_stack_0 avg @m.xpixel.xbias.xcore.xnbp.msky130_fd_pr__nfet_01v8[id] from=6u to=7u
let vbp_stack_ua = (abs(vbp_stack_0))*1e6
meas tran vbd_diode_0 avg @m.xpixel.xbias.xcore.xnbd.msky130_fd_pr__nfet_01v8[id] from=6u to=7u
let vbd_diode_ua = (abs(vbd_diode_0))*1e6
meas tran vcasn_branch_0 avg @m.xpixel.xbias.xcore.xpcn0.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran vcasn_branch_1 avg @m.xpixel.xbias.xcore.xpcn1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let vcasn_branch_ua = (abs(vcasn_branch_0) + abs(vcasn_branch_1))*1e6
meas tran vcasp_branch_0 avg @m.xpixel.xbias.xcore.xncp.msky130_fd_pr__nfet_01v8[id] from=6u to=7u
let vcasp_branch_ua = (abs(vcasp_branch_0))*1e6
meas tran dac_bias_0 avg @m.xpixel.xbias.xcore.xpbt0.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran dac_bias_1 avg @m.xpixel.xbias.xcore.xpbt1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran dac_bias_2 avg @m.xpixel.xbias.xcore.xpbt2.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran dac_bias_3 avg @m.xpixel.xbias.xcore.xpbt3.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let dac_bias_ua = (abs(dac_bias_0) + abs(dac_bias_1) + abs(dac_bias_2) + abs(dac_bias_3))*1e6
meas tran input_replica_0 avg @m.xpixel.xbias.xcore.xm4r0.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran input_replica_1 avg @m.xpixel.xbias.xcore.xm4r1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let input_replica_ua = (abs(input_replica_0) + abs(input_replica_1))*1e6
meas tran ptat_reference_0 avg @m.xpixel.xbias.xcore.xpa0.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran ptat_reference_1 avg @m.xpixel.xbias.xcore.xpa1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran ptat_reference_2 avg @m.xpixel.xbias.xcore.xpb0.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran ptat_reference_3 avg @m.xpixel.xbias.xcore.xpb1.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
meas tran ptat_reference_4 avg @m.xpixel.xbias.xcore.xpf.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let ptat_reference_ua = (abs(ptat_reference_0) + abs(ptat_reference_1) + abs(ptat_reference_2) + abs(ptat_reference_3) + abs(ptat_reference_4))*1e6
meas tran start_up_0 avg @m.xpixel.xbias.xcore.xsl.msky130_fd_pr__pfet_01v8[id] from=6u to=7u
let start_up_ua = (abs(start_up_0))*1e6
let static_ua = amplifier_ua + disc_first_ua + disc_second_ua + ibias_stack_ua + vbp_stack_ua + vbd_diode_ua + vcasn_branch_ua + vcasp_branch_ua + dac_bias_ua + input_replica_ua + ptat_reference_ua + start_up_ua
let switching_ua = supply_ua - static_ua
print supply_ua switching_ua
print amplifier_ua
print disc_first_ua
print disc_second_ua
print ibias_stack_ua
print vbp_stack_ua
print vbd_diode_ua
print vcasn_branch_ua
print vcasp_branch_ua
print dac_bias_ua
print input_replica_ua
print ptat_reference_ua
print start_up_ua
.endc

.end
