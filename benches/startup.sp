start-up of the replica reference and the bias lines
* ============================================================================
* startup.sp                  bias start-up after two supply ramps
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param ramp = 10n

* ----------------------------------------------------------------------------
* Supply, bias and clock
* ----------------------------------------------------------------------------

* The clock and IBIAS run from the start, as on the chip, and the amplifier
* reset is released 2 us after the ramp, as the search does.
Vsupply  vdd        0        PWL(0 0 {ramp} {vdd})
Vss      vss        0        0
Ibias    vdd        ibias    1u
Vclock   clk_source 0        PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclock   clk_source clk      50
Vrst     rst_source 0        PWL(0 {vdd} {ramp + 2u} {vdd} {ramp + 2.001u} 0)
Rrst     rst_source rst      50
Vdone    done       0        0

* Trim code 16, half off
Vhigh    high       0        {vdd}
Vlow     low        0        0
Rc4      high       code4    1k
Rc3      low        code3    1k
Rc2      low        code2    1k
Rc1      low        code1    1k
Rc0      low        code0    1k
Rhalf    low        half     1k

* Threshold line at the baseline's level
Vvth     vth_source 0        0.65
Rvth     vth_source vth      2k
Cvth     vth        0        0.5p

* Sensor
Cdet     in         0        100f
Vsensor  sensor_anode 0      -1
Dleak    sensor_anode in     leakage
.model leakage d(is=100p n=1 xti=0 eg=1e-3 cjo=0 rs=0)

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

Xpixel   in out vth ibias clk code4 code3 code2 code1 code0 half rst done hit vdd vss pixel
Xload    hit vss vss vdd vdd hit_load sky130_fd_sc_hd__buf_1

* Reference current copy
* One more unit of the reference's PMOS mirror, on the mirror's gate, reads
* the reference current into a meter held at mid-supply. Its gate adds about
* 4 fF to a node that carries some hundred femtofarads already.
XPcopy   copy xpixel.xbias.xcore.vp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vcopy    copy       0        0.9

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear
.save i(vcopy) v(xpixel.vgf) v(xpixel.vcasn) v(xpixel.vcasp) v(xpixel.vbp) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2n 10u
wrdata startup_fast.data v(vdd) i(vcopy) v(xpixel.vgf) v(xpixel.vcasn) v(xpixel.vcasp) v(xpixel.vbp)

alterparam ramp=100u
reset
tran 5n 110u 90u
wrdata startup_slow.data v(vdd) i(vcopy) v(xpixel.vgf) v(xpixel.vcasn) v(xpixel.vcasp) v(xpixel.vbp)
.endc

.end
