ripple-band, attempt 2: both ends in one transient, four phases each
=====================================================================

Row: movement of the last burst edge, peak to peak, with 30 mV peak of
10 MHz on the 1.8 V rail, at most 60 ps (ripple bench, extracted ring),
taken as the larger of the two ends of the band.

Change: each run carried a burst at the codes of FCW = 15 and, four REF
periods later, a burst at the codes of FCW = 24, so both ends shared one DC
solution and one 180 ns lead. PRESET fell at the first capture and rose
again 1.5 REF periods ahead of the second start edge, and the code bits that
differ between the ends went to two buffered copies of the logic rail that
switch at the capture. The pacing sines were cancelled between bursts by a
second sine in series, a whole number of 8 GHz periods later. Four runs put
the first burst at 0, 90, 180 and 270 degrees of ripple and the second at
216 degrees beyond each. The upper end's code search handed its codes to the
lower end's.

Today's bench runs eight phases at one end, 2939 time points a run, of which
330 lie in the lead before pacing starts. A run at the upper end's codes
takes 11 % more Newton iterations than one at the lower end's.

Result at tt (extracted ring):

.. list-table::
   :header-rows: 1

   * - run
     - FCW = 15
     - FCW = 24
   * - eight phases, one end a run folder: today's bench
       (build/signoff/ripple-tt-base15) and the one-end bench with the
       latches held (ripple-tt-only24-8)
     - 21.83 ps
     - 19.07 ps
   * - the same runs, phases 0, 90, 180 and 270 degrees only
     - 21.43 ps
     - 19.20 ps
   * - both ends in one transient (build/signoff/ripple-tt-final)
     - 21.82 ps
     - 17.85 ps

The second burst follows one at the other end's codes, so the regulator is
still recovering from a different load when it starts, and the upper end
read 1.2 ps (6 %) below its single burst from the DC solution. The ripple
deck took 92 289 iterations against 89 701 today, and the search 9 probes
against 6.

The first version of this deck also showed that the bench's DC solution is
not unique. Its operating point settled with the window latch of the phase
generator at its balance point, the ring at mid-rail and vreg 8 mV low, and
the first burst ran at 371.2 MHz instead of 375.6 MHz (20.69 ps). Today's
bench at the codes of FCW = 24 settles the same way at tt and reads 18.51 ps
(build/signoff/ripple-tt-base24), as the earlier CI run did. With the latch
held closed in the operating point, the one-end bench at eight phases reads
19.07 ps there (ripple-tt-only24-8).

Not kept: the upper end's figure moved by 1.2 ps, in the direction that
hides ripple, and the runs cost no less than giving each end its own.
