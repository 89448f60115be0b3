pulse response of the pixel amplifier
* ============================================================================
* pulse.sp                  charge pulses into the amplifier input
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
.param sa7 = {sa6 + 2800}
.param sa8 = {sa7 + 300}
.param sa9 = {sa8 + 30}
.param sb1 = 300
.param sb2 = {sb1 + 30}

* ----------------------------------------------------------------------------
* Charge staircase
* ----------------------------------------------------------------------------

* Charge staircase, one 10 ns ramp per pulse. Each train is switched off by
* the parameter leak in the run that does not use it.
Vqa    qa      0       PWL(0 0
+ 4u    0               4.01u  {-sa1*dv*leak}
+ 7u    {-sa1*dv*leak}  7.01u  {-sa2*dv*leak}
+ 10u   {-sa2*dv*leak}  10.01u {-sa3*dv*leak}
+ 13u   {-sa3*dv*leak}  13.01u {-sa4*dv*leak}
+ 16u   {-sa4*dv*leak}  16.01u {-sa5*dv*leak}
+ 19u   {-sa5*dv*leak}  19.01u {-sa6*dv*leak}
+ 22u   {-sa6*dv*leak}  22.01u {-sa7*dv*leak}
+ 25u   {-sa7*dv*leak}  25.01u {-sa8*dv*leak}
+ 28u   {-sa8*dv*leak}  28.01u {-sa9*dv*leak})
Vqb    qb      qa      PWL(0 0
+ 4u    0                    4.01u  {-sb1*dv*(1-leak)}
+ 7u    {-sb1*dv*(1-leak)}   7.01u  {-sb2*dv*(1-leak)})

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
tran 1n 31u 3.3u 2n
wrdata pulse_leak.data v(out) i(vamm)

alterparam leak=0
reset
tran 1n 10u 3.3u 2n
wrdata pulse_noleak.data v(out) i(vamm)
.endc

.end
