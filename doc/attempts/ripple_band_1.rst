ripple-band, attempt 1: the ripple bench at both ends of the band
==================================================================

Row: movement of the last burst edge, peak to peak, with 30 mV peak of
10 MHz on the 1.8 V rail, at most 60 ps (ripple bench, extracted ring). The
row judges the codes of FCW = 15 alone, so it must take the larger of the
two ends of the band at every corner.

Change: this record is from the earlier runs that the pending list
describes. The bench ran at the codes of FCW = 24 in a clean-clone CI run
on the landing before the row moved to FCW = 15, and at the codes of
FCW = 15 in the CI run since, each over eight ripple phases.

Result (extracted ring):

.. list-table::
   :header-rows: 1

   * - end
     - tt
     - ss_hot
     - ff_cold
   * - FCW = 15 (CI run)
     - 21.8 ps
     - 18.3 ps
     - 18.0 ps
   * - FCW = 24 (the earlier clean-clone CI run)
     - 18.5 ps
     - 23.8 ps
     - 16.5 ps

The upper end is worse at ss_hot by 5.5 ps, and the lower end at tt and
ff_cold. Running both ends this way was put at about 37 more CPU-minutes of
CI. Measured on this machine at tt, today's bench at the codes of FCW = 24
took 186.8 s of ngspice time against 181.0 s at FCW = 15
(build/signoff/ripple-tt-base24 and ripple-tt-base15, run side by side), so
both ends double the bench's cost.

Not kept: CI is already over its CPU budget, so the bench must judge both
ends without costing more than it does at one.
