pulse train at 1 Mcps into one pixel
* ============================================================================
* pulse_train.sp            pulse train at the highest count rate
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

* A 300 e probe before the train, and after the 10,000 e pulse that ends
* it once csa_out has returned
Iprobe qm      0       PWL(0 0
+ 7.5u    0  7.501u   {300*ie}               7.51u    {300*ie}               7.511u 0
+ 28.5u   0  28.501u  {10000*ie}             28.51u   {10000*ie}             28.511u 0
+ 30.5u   0  30.501u  {300*ie}               30.51u   {300*ie}               30.511u 0)

* Twenty 2,800 e pulses at 1 Mcps, counted by the last PULSE argument
Itrain qm      0       PULSE(0 {2800*ie} 8.5u 1n 1n 9n 1u 20)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

.option method=gear
.save v(out) i(vamm) v(hit) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1n 31.1u 7.3u 2n
wrdata pulse_train.data v(out) i(vamm) v(hit) v(vdd)
rusage trantime
.endc

.end
