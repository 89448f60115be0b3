pulse response of the pixel amplifier
* ============================================================================
* pulse.sp                  charge pulses into the amplifier input
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------

.include ../circuits/pixel.spice
.include global_reference.spice
.include pulse_fixture.spice

* ----------------------------------------------------------------------------
* Charge pulses
* ----------------------------------------------------------------------------

* One 10 ns pulse every 3 us, from 0.85 us after the feedback gate holds.
* Each train is switched off by the parameter leak in the run that does not
* use it.
Iqa    qm      0       PWL(0 0
+ 7.5u    0  7.501u   {1000*ie*leak}         7.51u    {1000*ie*leak}         7.511u 0
+ 10.5u   0  10.501u  {2000*ie*leak}         10.51u   {2000*ie*leak}         10.511u 0
+ 13.5u   0  13.501u  {4000*ie*leak}         13.51u   {4000*ie*leak}         13.511u 0
+ 16.5u   0  16.501u  {6000*ie*leak}         16.51u   {6000*ie*leak}         16.511u 0
+ 19.5u   0  19.501u  {8000*ie*leak}         19.51u   {8000*ie*leak}         19.511u 0
+ 22.5u   0  22.501u  {10000*ie*leak}        22.51u   {10000*ie*leak}        22.511u 0
+ 25.5u   0  25.501u  {2800*ie*leak}         25.51u   {2800*ie*leak}         25.511u 0
+ 28.5u   0  28.501u  {300*ie*leak}          28.51u   {300*ie*leak}          28.511u 0
+ 31.5u   0  31.501u  {30*ie*leak}           31.51u   {30*ie*leak}           31.511u 0)
Iqb    qm      0       PWL(0 0
+ 7.5u    0  7.501u   {300*ie*(1-leak)}      7.51u    {300*ie*(1-leak)}      7.511u 0
+ 10.5u   0  10.501u  {30*ie*(1-leak)}       10.51u   {30*ie*(1-leak)}       10.511u 0)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear
.save v(out) i(vamm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The record starts after the reset release and the gate's opening.
tran 1n 34.5u 7u 2n
wrdata pulse_leak.data v(out) i(vamm)

alterparam leak=0
reset
tran 1n 13.5u 7u 2n
wrdata pulse_noleak.data v(out) i(vamm)
.endc

.end
