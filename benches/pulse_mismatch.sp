pulse response of the pixel amplifier, short record for mismatch runs
* ============================================================================
* pulse_mismatch.sp         short charge staircase for mismatch samples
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

* The staircase without the peaking pulse. The small pulses get 2 us and
* the large ones 3 us, which still leaves a sample with tau_f near 250 ns
* time to return before the next pulse.
Iqa    qm      0       PWL(0 0
+ 7.5u    0  7.501u   {1000*ie*leak}         7.51u    {1000*ie*leak}         7.511u 0
+ 9.5u    0  9.501u   {2000*ie*leak}         9.51u    {2000*ie*leak}         9.511u 0
+ 11.5u   0  11.501u  {4000*ie*leak}         11.51u   {4000*ie*leak}         11.511u 0
+ 14u     0  14.001u  {6000*ie*leak}         14.01u   {6000*ie*leak}         14.011u 0
+ 17u     0  17.001u  {8000*ie*leak}         17.01u   {8000*ie*leak}         17.011u 0
+ 20u     0  20.001u  {10000*ie*leak}        20.01u   {10000*ie*leak}        20.011u 0
+ 23.5u   0  23.501u  {300*ie*leak}          23.51u   {300*ie*leak}          23.511u 0
+ 25.5u   0  25.501u  {30*ie*leak}           25.51u   {30*ie*leak}           25.511u 0)
Iqb    qm      0       PWL(0 0
+ 7.5u    0  7.501u   {300*ie*(1-leak)}      7.51u    {300*ie*(1-leak)}      7.511u 0
+ 9.5u    0  9.501u   {30*ie*(1-leak)}       9.51u    {30*ie*(1-leak)}       9.511u 0)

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
tran 1n 27.5u 7u 2n
wrdata pulse_leak.data v(out) i(vamm)

alterparam leak=0
reset
tran 1n 11.5u 7u 2n
wrdata pulse_noleak.data v(out) i(vamm)
.endc

.end
