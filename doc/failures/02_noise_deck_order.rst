Noise deck with no vectors
==========================

Failure
  The first noise deck gave an empty noise spectrum, and the measurement
  stopped on a missing column.

Cause
  A .noise analysis needs an input source with an AC value to refer the
  noise to, and a save list that is set before it leaves the noise
  analysis with no vectors of its own.

Fix
  The charge source carries an AC value, and the noise analysis runs
  first, before the save list of the transient that follows it.
