disc bench: trip point, trim transfer, recovery, delay and idle current
* ============================================================================
* disc.sp                     discriminator and trim DAC bench
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/disc.spice
.include ../circuits/trimdac.spice
.include ../circuits/repbias.spice
.include global_reference.spice

* ----------------------------------------------------------------------------
* Stand-in of the clocked reference capacitor
* ----------------------------------------------------------------------------

.param fclk  = 10e6
.param cref  = {sw_cap_mim_ca * (4.22 + sw_cap_mim_dw * 1e6) * (4.22 + sw_cap_mim_dw * 1e6)}
.param rsc_w = 1
.param rsc_l = {rsc_w / (sw_sky130_fd_pr__res_high_po_rs * fclk * cref) - 0.247}

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param b4=1 b3=0 b2=0 b1=0 b0=0 hb=0
.param s0=1 s1=0 s2=0 level=0 span=5m edge=10n trip=0

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------

Vdd    vdd      0  {vdd}
Vdisc  vdd      vdd_disc 0
Vdac   vdd      vdd_dac  0
Vgnd   gnd_dac  0  0

* Bias from the replica bias itself, with the poly resistor of the noise
* and loop benches in place of the clocked Cref, so that vbd and vbt sit
* where the channel puts them at each corner
Ibias  vdd      ibias  1u
Xbias  ibias 0 vgf vbl vcasn vcasp vbp vbd vbt vdd 0 sc repbias_core
Xrsc   sc 0 0 sky130_fd_pr__res_high_po w={rsc_w} l={rsc_l}

* Amplifier baseline
* Both inputs sit at the level of the global baseline reference, a replica
* of the amplifier input device, so the pair, its tail and the clamps work
* as they do behind the amplifier at each corner.
Vref_supply vref_supply 0 {vdd}
Xref   vref vref_supply 0 global_reference

* Threshold line
Vth    vth_src  vref  0
Rth    vth_src  inn 2k
Cth    inn      0  0.5p

* Input, in three series parts: slow ramp up and down (s0), recovery steps
* from 20 mV on the far side to level past the trip (s1), and the counting
* step of 65 mV from 28 mV below the trip (s2)
Vbase  in_src   in_1  {trip}
Vramp  in_1     in_2  pwl(0 {s0*(level-span)} 1u {s0*(level-span)}
+                         21u {s0*(level+span)} 41u {s0*(level-span)})
Vrec   in_2     in_3  pwl(0 {-s1*20m} 1u {-s1*20m} {1u+edge} {s1*level}
+                         3u {s1*level} {3u+edge} {s1*20m} 5u {s1*20m}
+                         {5u+edge} {-s1*level})
Vstep  in_3     vref  pwl(0 {-s2*28m} 1u {-s2*28m} {1u+edge} {s2*37m})
Rin    in_src   inp 1k

* Code lines through kit buffers
Vc4    c4  0  {b4*vdd}
Vc3    c3  0  {b3*vdd}
Vc2    c2  0  {b2*vdd}
Vc1    c1  0  {b1*vdd}
Vc0    c0  0  {b0*vdd}
Vch    ch  0  {hb*vdd}
XB4    c4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
XB3    c3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
XB2    c2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
XB1    c1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
XB0    c0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
XBH    ch 0 0 vdd vdd half  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------

Xdisc  inp inn trim_p trim_n vbd hit vdd_disc 0 disc
Xdac   code4 code3 code2 code1 code0 half trim_p trim_n vbt vdd_dac gnd_dac trimdac
Xload  hit 0 0 vdd vdd load_out sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(hit) i(Vdisc) i(Vdac) i(Vgnd) v(vdd) v(vref) v(trim_p) v(trim_n) v(xdisc.comp)

* Trip points
* Each code is ramped up and down at 0.5 mV/us, and code 16 at 0.1 mV/us so
* that the lag of comp stays out of the hysteresis figure.

let codes   = vector(5)
let halves  = 0*vector(5)
let codes[0] = 16
let codes[1] = 15
let codes[2] = 0
let codes[3] = 31
let codes[4] = 16
let halves[4] = 1
let trips   = 0*vector(5)
let hyst    = 0*vector(5)
let centre  = 0
let lsb_guess = 1.3m
let baseline_v = 0
let stage_gain = 0

let k = 0
while k < 5
  let code = codes[k]
  let b4 = floor(code/16)
  let b3 = floor((code - 16*b4)/8)
  let b2 = floor((code - 16*b4 - 8*b3)/4)
  let b1 = floor((code - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = code - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let hb = halves[k]
  let level = (code - 16 - 0.5*hb)*lsb_guess
  let span = 5m
  if k = 0
    let span = 1m
  end
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  alterparam hb = $&hb
  alterparam span = $&span
  alterparam trip = $&centre
  alterparam level = $&level
  reset
  tran 20n 41u
  let hv = v(vdd)[0]/2
  meas tran t_up when v(hit)=$&hv rise=1 from=1u to=21u
  meas tran t_dn when v(hit)=$&hv fall=1 from=21u to=41u
  meas tran p_up find v(inp) at=$&t_up
  meas tran n_up find v(inn) at=$&t_up
  meas tran p_dn find v(inp) at=$&t_dn
  meas tran n_dn find v(inn) at=$&t_dn
  let trips[k] = ((p_up - n_up) + (p_dn - n_dn))/2
  let hyst[k] = (p_up - n_up) - (p_dn - n_dn)
  if k = 0
    let centre = trips[0]
    let baseline_v = v(vref)[0]

    * First-stage gain across the trip, 1 us either side on the slow ramp
    let above = t_up + 1u
    let below = t_up - 1u
    meas tran in_hi find v(inp) at=$&above
    meas tran in_lo find v(inp) at=$&below
    meas tran out_hi find v(trim_p) at=$&above
    meas tran out_lo find v(trim_p) at=$&below
    meas tran outn_hi find v(trim_n) at=$&above
    meas tran outn_lo find v(trim_n) at=$&below
    meas tran comp_trip find v(xdisc.comp) at=$&t_up
    meas tran comp_min min v(xdisc.comp) from=1u to=41u
    let stage_gain = abs(((out_hi - outn_hi) - (out_lo - outn_lo))/(in_hi - in_lo))
  end
  if k = 1
    let lsb_guess = trips[0] - trips[1]
  end
  destroy all
  let k = k + 1
end

let trip_mv       = trips[0]*1e3
let lsb_mv        = (trips[0] - trips[1])*1e3
let range_low_mv  = (trips[2] - trips[0])*1e3
let range_high_mv = (trips[3] - trips[0])*1e3
let half_mv       = (trips[4] - trips[0])*1e3
let hysteresis_mv = hyst[0]*1e3
let lsb_fit_mv    = (trips[3] - trips[2])/31*1e3
print baseline_v stage_gain trip_mv lsb_mv lsb_fit_mv range_low_mv range_high_mv half_mv hysteresis_mv

* recovery at code 16 from 20 mV on the far side to 0.25 LSB past trip
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam hb = 0
alterparam s0 = 0
alterparam s1 = 1
alterparam trip = $&centre
let level = 0.25*lsb_mv*1e-3
alterparam level = $&level
reset
tran 10n 7u
let hv = v(vdd)[0]/2
meas tran rec_rise when v(hit)=$&hv rise=1 from=1u to=3u
meas tran rec_fall when v(hit)=$&hv fall=1 from=5u to=7u
let recovery_rise_ns = (rec_rise - 1u)*1e9
let recovery_fall_ns = (rec_fall - 5u)*1e9
let recovery_ns = recovery_rise_ns
if recovery_fall_ns > recovery_ns
  let recovery_ns = recovery_fall_ns
end
print recovery_rise_ns recovery_fall_ns recovery_ns

* delay and idle current in counting conditions
alterparam s1 = 0
alterparam s2 = 1
reset
tran 1n 3u
let hv = v(vdd)[0]/2
meas tran t_hit when v(hit)=$&hv rise=1 from=1u
meas tran i_disc avg i(Vdisc) from=0.5u to=1u
meas tran i_dac avg i(Vdac) from=0.5u to=1u
meas tran i_dac_sink avg i(Vgnd) from=0.5u to=1u
let delay_ns    = (t_hit - 1u)*1e9
let idd_ua      = (i_disc + i_dac)*1e6
let idd_dac_ua  = i_dac_sink*1e6
print delay_ns idd_ua idd_dac_ua
.endc

.end
