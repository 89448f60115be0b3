feedback device of the pixel model
* ============================================================================
* feedback.sp             current of Mf against the output step
* ============================================================================
* The amplifier alone, held at the operating point of the small-signal deck
* (the parameters vin, vout, vgf, vcasn, vcasp, vbp come from it). The
* output is stepped while the input stays at its baseline, so the current
* in Vin is Mf's. done is low in the DC sweep, so the gate switch joins
* Mf's gate to the forced vgf. The transient raises done as the search
* does, then ramps the output up and down again, so Mf's gate is held on
* its own charge and follows the output through Cgc as during a pulse.

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
Vsupply vdd   0 {vdd}
Vin     in    0 {vin}
Vstep   step  0 PWL(0 0 2u 0 2.1u 0.9 2.2u 0 3u 0)
Eout    out   out0 step 0 1
Vout0   out0  0 {vout}
Vgf     vgf   0 {vgf}
Vcasn   vcasn 0 {vcasn}
Vcasp   vcasp 0 {vcasp}
Vbp     vbp   0 {vbp}
Vreset  rst   0 0
Vdone   done  0 PWL(0 0 1u 0 1.001u {vdd})

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
Xcsa in out out rst done vgf vcasn vcasp vbp vdd 0 csa

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vstep -0.02 0.9 2m
let current = i(vin)
wrdata feedback_static.data current

* The ramps take 100 ns each way, so that the feedback network's charge
* current (about 50 nA) stands well above Mf's own up to a few hundred mV
* of step. Their difference gives the capacitance, their mean Mf's current.
tran 0.1n 3u 0 0.2n
let gate = v(xcsa.vgm) - v(vgf)
let current = i(vin)
wrdata feedback_held.data v(step) gate current
.endc
.end
