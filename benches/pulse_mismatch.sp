pulse response of the pixel amplifier, short record for mismatch runs
* ============================================================================
* pulse_mismatch.sp         short charge staircase for mismatch samples
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice
.include pulse_fixture.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* Cumulative charge of the staircase, in electrons
.param sa1 = 1000
.param sa2 = {sa1 + 2000}
.param sa3 = {sa2 + 4000}
.param sa4 = {sa3 + 6000}
.param sa5 = {sa4 + 8000}
.param sa6 = {sa5 + 10000}
.param sa7 = {sa6 + 300}
.param sa8 = {sa7 + 30}
.param sb1 = 300
.param sb2 = {sb1 + 30}

* ----------------------------------------------------------------------------
* Charge staircase
* ----------------------------------------------------------------------------

* Charge staircase without the peaking pulse. The small pulses get 2 us
* and the large ones 3 us, which still leaves a sample with tau_f near
* 250 ns time to return before the next pulse.
Vqa    qa      0       PWL(0 0
+ 3.5u  0               3.51u  {-sa1*dv*leak}
+ 5.5u  {-sa1*dv*leak}  5.51u  {-sa2*dv*leak}
+ 7.5u  {-sa2*dv*leak}  7.51u  {-sa3*dv*leak}
+ 10u   {-sa3*dv*leak}  10.01u {-sa4*dv*leak}
+ 13u   {-sa4*dv*leak}  13.01u {-sa5*dv*leak}
+ 16u   {-sa5*dv*leak}  16.01u {-sa6*dv*leak}
+ 19.5u {-sa6*dv*leak}  19.51u {-sa7*dv*leak}
+ 21.5u {-sa7*dv*leak}  21.51u {-sa8*dv*leak})
Vqb    qb      qa      PWL(0 0
+ 3.5u  0                    3.51u  {-sb1*dv*(1-leak)}
+ 5.5u  {-sb1*dv*(1-leak)}   5.51u  {-sb2*dv*(1-leak)})

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear
.save v(out) i(vamm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The record starts 0.3 us after the reset release, so that its edge on
* in never reads as a charge pulse.
tran 1n 23.5u 3.3u 2n
wrdata pulse_leak.data v(out) i(vamm)

alterparam leak=0
reset
tran 1n 7.5u 3.3u 2n
wrdata pulse_noleak.data v(out) i(vamm)
.endc

.end
