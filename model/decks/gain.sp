transistor gain of the pixel model
* ============================================================================
* gain.sp                 1,000 and 10,000 electrons into the whole pixel
* ============================================================================
* The same sources, sensor and pixel as the pulse bench, with the clocked
* reference, so that the model is held against the transistors' own gain.

* ----------------------------------------------------------------------------
* Charge steps
* ----------------------------------------------------------------------------
.param sa1 = 1000
.param sa2 = {sa1 + 10000}

Vqa    qa      0       PWL(0 0
+ 4u    0               4.01u  {-sa1*dv}
+ 7u    {-sa1*dv}       7.01u  {-sa2*dv})
Vqb    qb      qa      0

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.option method=gear
.save v(out) i(vamm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 10u 3.3u 2n
wrdata gain.data v(out) i(vamm)
.endc
.end
