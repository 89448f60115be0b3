pulse response at the bench tolerance against a converged reference
* ============================================================================
* convergence.sp            bench tolerance against a converged reference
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

Iq     qm      0       PWL(0 0
+ 7.5u    0  7.501u   {300*ie}               7.51u    {300*ie}               7.511u 0
+ 10.5u   0  10.501u  {10000*ie}             10.51u   {10000*ie}             10.511u 0)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------

* The deck sets no method or tolerance of its own, so that the first run is
* the configuration's setting as every other bench gets it.
.save v(out) i(vamm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Bench setting
tran 1n 12.5u 7u 2n
wrdata convergence_bench.data v(out) i(vamm)
echo "bench setting: method $method, reltol $reltol, largest step 2 ns"
rusage trantime traniter

* Reference
reset
option method=gear reltol=1e-5
tran 1n 12.5u 7u 0.5n
wrdata convergence_reference.data v(out) i(vamm)
echo "reference setting: method $method, reltol $reltol, largest step 0.5 ns"
rusage trantime traniter
.endc

.end
