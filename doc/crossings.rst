.. ==========================================================================
.. crossings.rst              pulse bench at the crossing corners
.. ==========================================================================

===================
Crossing corners
===================

1 Pulse bench
=============

The crossing corners pair the ends of the supply and temperature ranges
with the other transistor corner, and the passives against the
transistors. They run outside CI with ``make crossings``. The figures below
are from the schematic, in the run
``signoff sim benches/crossings.toml pulse --corner <the five crossings>``
of this revision. The discriminator and channel benches have not been run
at the crossings yet.

.. list-table::
   :header-rows: 1
   :widths: 22 13 12 12 13 28

   * - Corner
     - Gain (mV/ke)
     - Peaking (ns)
     - Return (us)
     - Linearity (%)
     - tau_f (ns), four pulses
   * - ss, 1.71 V, 70 C, high R and C
     - 17.17
     - 37.0
     - 0.94
     - 3.53
     - 115.5 to 125.0
   * - ff, 1.71 V, 70 C, low R and C
     - 25.14
     - 44.5
     - 1.27
     - 3.94
     - 111.7 to 123.3
   * - ff, 1.89 V, -20 C, low R and C
     - 25.27
     - 51.3
     - **1.71**
     - 3.43
     - 127.5 to 147.4
   * - ss, 1.71 V, -20 C, low R and C
     - 24.95
     - 51.2
     - **1.60**
     - **5.89**
     - 117.3 to 134.8
   * - ff, 1.89 V, 70 C, high R and C
     - 17.49
     - 33.0
     - 0.97
     - 1.94
     - 118.8 to 130.7

2 Misses
========

The return after 10,000 electrons misses its 1.5 us limit at both cold
corners with low capacitors. There the feedback current is set by the
low Cref and the low thermal voltage, and with tau_f held above 100 ns the
slew of the 10,000-electron pulse through Mf alone takes about 1.5 us.
Meeting both limits there needs a larger Cf, which the gain limit at ss
with high capacitors (17.1 mV/ke against 16) leaves little room for. At
ss, 1.71 V, -20 C with low capacitors the linearity also misses, at
5.89 %. Both cases stay on the pending list.
