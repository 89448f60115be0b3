transistor gain of the pixel model
* ============================================================================
* gain.sp                 1,000 and 10,000 electrons into the whole pixel
* ============================================================================
* The same sources, sensor and pixel as the pulse bench, with the clocked
* reference, so that the model is held against the transistors' own gain.

* ----------------------------------------------------------------------------
* Charge pulses
* ----------------------------------------------------------------------------
Iqa    qm      0       PWL(0 0
+ 7.5u    0  7.501u   {1000*ie}              7.51u    {1000*ie}              7.511u 0
+ 10.5u   0  10.501u  {10000*ie}             10.51u   {10000*ie}             10.511u 0)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4
.save v(out) i(vamm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 13.5u 7u 2n
wrdata gain.data v(out) i(vamm)
.endc
.end
