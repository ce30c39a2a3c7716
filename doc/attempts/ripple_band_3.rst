ripple-band, attempt 3: each end in runs of its own, four phases each
======================================================================

Row: movement of the last burst edge, peak to peak, with 30 mV peak of
10 MHz on the 1.8 V rail, at most 60 ps (ripple bench, extracted ring),
taken as the larger of the two ends of the band.

Change: the bench runs today's single-burst deck at the codes of FCW = 15
and at the codes of FCW = 24, each over four ripple phases (0, 90, 180 and
270 degrees, the least the sine fit takes), and the row takes the larger
figure. That keeps eight bursts a corner. The upper end's code search runs
first and hands every probed code to the lower end's, and a probe lasts
twelve periods of the fastest lower code already probed, capped at 500 MHz
so that its 50 ps step and its frequency do not change. Each end's operating
point holds the window latch of the phase generator and the counter's enable
flop closed through 100 ohm, because left free they settled open or at their
balance point in some decks (attempt 2).

Result (extracted ring, one run folder a corner, build/signoff/ripple-CORNER-ends):

.. list-table::
   :header-rows: 1

   * - corner
     - FCW = 15
     - FCW = 24
     - row
     - today's row (FCW = 15, eight phases)
   * - tt
     - 21.61 ps
     - 19.20 ps
     - 21.61 ps
     - 21.83 ps
   * - ss_hot
     - 18.79 ps
     - 24.59 ps
     - 24.59 ps
     - 18.25 ps
   * - ff_cold
     - 17.14 ps
     - 16.82 ps
     - 17.14 ps
     - 17.95 ps

At tt the eight-phase figures are 21.83 ps (today's bench) and 19.07 ps (the
one-end bench with the latches held, ripple-tt-only24-8), so four phases
move them by -0.22 and +0.13 ps. The other four-phase grid (45, 135, 225 and
315 degrees) of the same eight runs reads 22.22 and 18.47 ps at tt, but
15.50 ps against 17.95 ps in today's run at ff_cold, where the eight shifts
are lopsided rather than a sine, and four phases fold the third harmonic
onto the fitted sine.
Today's bench at ff_cold settles with the window open and vreg 10 mV low,
so its 17.95 ps and the held bench's 17.14 ps do not start from the same
state.

Work, run side by side with today's bench on this machine (Newton
iterations of the ripple runs, operating points and probes, and the sum of
each ngspice log's elapsed time):

.. list-table::
   :header-rows: 1

   * - corner
     - ripple runs
     - operating points
     - probes
     - elapsed
   * - tt
     - 92 661 against 89 701
     - 4105 against 2403
     - 33 884 (9) against 32 384 (6)
     - 245.5 s against 203.5 s
   * - ss_hot
     - 91 466 against 88 044
     - 4162 against 2228
     - 31 303 (9) against 30 588 (6)
     - 282.0 s against 258.1 s
   * - ff_cold
     - 96 966 against 94 406
     - 6088 against 3829
     - 30 906 (8) against 33 235 (6)
     - 273.5 s against 257.4 s

The upper end's bursts take 11 % more iterations than the lower end's, and
the second end adds an operating point and two ngspice start-ups of about
3 s each, so the bench does about 5 % more work than today's and took 6 to
21 % more time on a shared machine.

Not kept. The architecture defines the row over at least eight ripple
phases at the start edge, and four phases can read up to 2.5 ps low where
the response is not a sine, so this bench would judge the row against a
weaker definition. It also does about 5 % more work than today's bench,
while CI is already over its CPU budget. Today's bench, at the codes of
FCW = 15 and eight phases, stays, with its operating point now holding the
two latches closed as this attempt does.
