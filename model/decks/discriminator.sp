discriminator and trim DAC of the pixel model
* ============================================================================
* discriminator.sp        trip level at every code, and first-stage AC
* ============================================================================
* csa_out is held at the amplifier's baseline (the parameter vbase from the
* small-signal deck) and VTH is swept across it at each code and at the
* middle code with the half unit on (the 33rd run). The 34th run sets
* VTH at the middle code's trip for the first stage's AC response. The bias comes
* from the resistor copy of the replica bias, as in the small-signal deck.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param code   = 16
.param halfon = 0
.param bit4   = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3   = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2   = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1   = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0   = {code - 2 * floor(code / 2)}

* ----------------------------------------------------------------------------
* Force
* ----------------------------------------------------------------------------
Vsupply vdd   0     {vdd}
Iref    vdd   ibias 1u
Vclock  clk   0     0
Vreset  rst   0     0

Vbase   base  0     {vbase}
Vinp    inp   base  0
Vinn    inn   base  0 ac 1

Vc4     c4    0     {vdd * bit4}
Vc3     c3    0     {vdd * bit3}
Vc2     c2    0     {vdd * bit2}
Vc1     c1    0     {vdd * bit1}
Vc0     c0    0     {vdd * bit0}
Vhalf   h     0     {vdd * halfon}

* ----------------------------------------------------------------------------
* DUT
* ----------------------------------------------------------------------------
Xbias   ibias clk vgf vbl vcasn vcasp vbp vbd vbt vdd 0 sc repbias_core
Xrsc    sc 0 0 sky130_fd_pr__res_high_po w={rsc_w} l={rsc_l}
Xdisc   inp inn trim_p trim_n vbd hit vdd 0 disc
Xdac    c4 c3 c2 c1 c0 h trim_p trim_n vbt vdd 0 trimdac
Xload   hit 0 0 vdd vdd hit_buf sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Trip at each code, half off
* Each trip is found by bisection on operating points, because under the
* sign-off's simulator settings every point of a DC sweep restarts with
* gmin stepping. The loop vectors are made before the first analysis, so
* that they live in the constant plot and outlast each operating point.
let code = 0
let count = 0
let low = 0
let high = 0
let middle = 0
let trip = 0
let half_supply = 0
op
let half_supply = v(vdd) / 2

while code < 34
  if code < 32
    alterparam code = $&code
  end
  if code = 32
    alterparam code = 16
    alterparam halfon = 1
  end
  if code = 33
    alterparam halfon = 0
  end
  reset
  let low = -45m
  let high = 45m
  let count = 0
  while count < 14
    let middle = (low + high) / 2
    alter vinn dc = $&middle
    op
    if v(hit) > half_supply
      let low = middle
    else
      let high = middle
    end
    let count = count + 1
  end
  let trip = (low + high) / 2
  if code < 33
    print code >> trips.txt
    print trip >> trips.txt
    destroy all
  end
  let code = code + 1
end

* First stage at the trip of the middle code, half off
alter vinn dc = $&trip
op
print v(inn) v(hit) v(trim_p) v(trim_n) > disc_op.txt
PROBES
ac dec 20 1k 1G
let stage = v(trim_p) - v(trim_n)
wrdata disc_ac.data stage
.endc
.end
