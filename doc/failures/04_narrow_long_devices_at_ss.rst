Narrow long devices rejected at the slow corner
===============================================

Failure
  At ss_1v71_m20C every bench that holds the replica bias stopped before
  its first time step with a fatal model error of the kit
  ("Pclm is not positive").

Cause
  The kit's model bin for W 0.42 L 20, in both the nfet_01v8 and the
  pfet_01v8, gives a negative channel-length modulation parameter at the ss
  corner. The transmission gates of the bias filters, the cascode bias
  stack and the start-up load used that size.

Fix
  Those devices are W 0.5 L 20, which every corner accepts. A check of each
  device size of circuits/ at the three corners found no other size that
  the kit rejects.
