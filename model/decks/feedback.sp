feedback device of the pixel model
* ============================================================================
* feedback.sp             current of Mf against the output step
* ============================================================================
* The amplifier alone, held at the operating point of the small-signal deck
* (the parameters vin, vout, vgf, vcasn, vcasp, vbp and coupling come
* from it). The
* output is stepped while the input stays at its baseline, so the current
* in Vin is Mf's. In the second sweep vgf follows the output by the
* coupling ratio that the AC run gives, as Cgc makes it do during a pulse.

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
Vsupply vdd   0 {vdd}
Vin     in    0 {vin}
Vstep   step  0 0
Eout    out   out0 step 0 1
Vout0   out0  0 {vout}
Egf     vgf   gf0 step 0 {coupling}
Vgf0    gf0   0 {vgf}
Vcasn   vcasn 0 {vcasn}
Vcasp   vcasp 0 {vcasp}
Vbp     vbp   0 {vbp}
Vreset  rst   0 0

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
Xcsa in out out rst vdd vgf vcasn vcasp vbp vdd 0 csa

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

dc vstep -0.02 0.9 2m
let current = i(vin)
wrdata feedback_coupled.data current

alterparam coupling = 0
reset
dc vstep -0.02 0.9 2m
let current = i(vin)
wrdata feedback_static.data current
.endc
.end
