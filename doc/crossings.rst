Block benches at the crossings
==============================

The three signoff corners pair each process end with the supply, temperature
and passives that usually go with it: tt (1.8 V, 27 C), ss_hot (1.71 V,
105 C, resistors and capacitors high) and ff_cold (1.89 V, -40 C, low). The
specification's ranges (1.8 V +-5 %, -40 to 105 C) also allow the pairs in
between, which we call the crossings. They matter here because the bias and
DAC currents are V/R of res_high_po, and because a slow process at low
supply is slower cold than hot. A block that is safe at both corners can
still fail at a crossing, so each block's shortest bench runs once at every
crossing before the corners count as closed. These runs are made by hand
and are not part of CI.

Crossings
---------

==============  =======  ======  ===========  ========  ================================================
crossing        process  VDD     temp         passives  reached by
==============  =======  ======  ===========  ========  ================================================
ss_cold         ss       1.71 V  -40 C        high      ``--corner ss_hot --at temp=-40``
ff_hot_low      ff       1.71 V  105 C        low       ``--corner ff_cold --at vdd=1.71 --at temp=105``
ss_lowrc_hot    ss       1.71 V  105 C        low       a corner of its own
ss_lowrc_cold   ss       1.71 V  -40 C        low       a corner of its own
ff_highrc_cold  ff       1.89 V  -40 C        high      a corner of its own
ff_highrc_hot   ff       1.71 V  105 C        high      a corner of its own
==============  =======  ======  ===========  ========  ================================================

The first two are reached from the configured corners with ``signoff sim``
and ``--at``, which sets supply and temperature but not the passives (give
``--at`` once for each name, because a comma makes a sweep). The passives
against the transistors need a corner with its own ``res`` and ``cap``, so
they run from benches/crossings.toml, which holds the cells and block
benches of signoff/kapwake.toml and one ``[[corner]]`` entry for each
crossing above. It must never be placed in signoff/, because CI runs every
configuration there. Its ring entry carries the ring's layout key, so a
bench that holds the ring simulates the netlist extracted from the drawn
ring. A run looks like this::

    signoff sim benches/crossings.toml ldo --corner ss_lowrc_hot --samples 0 --out build/signoff/crossings-ldo-ss_lowrc_hot

and ``make crossings`` runs the given benches at all six. Every crossing in
the block tables came from such a configuration, ss_cold and ff_hot_low
included (the first runs from a copy under build/ that held the ring's
schematic). Its ss_cold corner gives the same figures as ``--corner ss_hot --at vdd=1.71
--at temp=-40`` (checked on the level shifter). For the
passives against the transistors we take both temperature ends at 1.71 V,
and ff with high passives also at 1.89 V and -40 C, where the bias
currents are lowest. Only the benches of the LDO and bias, the output
buffer (its 100 fF load is MIM) and the early/late flop (through its DAC
and bias) contain kit resistors or capacitors. The counter, phase
generator and level shifter carry wire estimates only, so their
passives-against-transistors runs repeat the process, supply and
temperature of another run and give the same figures.

Results
-------

Every figure below comes from ``signoff sim``, one run for each corner and
crossing. The three corners come from signoff/kapwake.toml and are listed
first for comparison. The budgets are those of the architecture, in its
"Blocks" and "Budgets" sections.

The tables of the LDO and bias are from the present design, and those of
the early/late flop, dac_ring and nextburst from the present design with
the current-ladder DAC. Every table was run without mismatch samples
(``--samples 0``).
Where the bench holds the ring (flop and nextburst), the ring is the netlist
extracted from its layout, and the other blocks are schematics. The
counter, phase generator, output buffer and level shifter were not rerun.
Their circuits and benches have not changed since their tables were made,
and none of their benches holds the ring, so their tables stand as they
are, on the schematic (junction areas and estimated wire loads).

Counter (benches/counter.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is a correct count up to the ring's top frequency and a decode
margin of at least 0 ps at FCW = 17 (the project row ``decode_margin``),
which is the time by which ripple and decode settle ahead of the edge that
samples them. The bench checks the count, the output gate (exactly FCW
cycles, no runt) and the arm (one fclk edge) at 437.5 MHz, 600 MHz and
1.2 GHz, and the count at 1.5 GHz.

==============  =======  ======  =====  ========  ==================  ============  ==============  ========================  =======================
run             process  VDD     temp   passives  decode margin (ps)  counts right  arm at 1.2 GHz  gate at 1.5 GHz (cycles)  result
==============  =======  ======  =====  ========  ==================  ============  ==============  ========================  =======================
tt              tt       1.8 V   27 C   typical   1858                1             1               24                        pass
ss_hot          ss       1.71 V  105 C  high      1761                1             1               67                        pass
ff_cold         ff       1.89 V  -40 C  low       1931                1             1               24                        pass
ss_cold         ss       1.71 V  -40 C  high      1716                1             0               67                        pass, no arm at 1.2 GHz
ff_hot_low      ff       1.71 V  105 C  low       1949                1             1               24                        pass
ss_lowrc_hot    ss       1.71 V  105 C  low       1761                1             1               67                        pass
ss_lowrc_cold   ss       1.71 V  -40 C  low       1716                1             0               67                        pass, no arm at 1.2 GHz
ff_highrc_cold  ff       1.89 V  -40 C  high      1931                1             1               24                        pass
ff_highrc_hot   ff       1.71 V  105 C  high      1949                1             1               24                        pass
==============  =======  ======  =====  ========  ==================  ============  ==============  ========================  =======================

At ss and -40 C the arm gives no fclk edge in the 1.2 GHz case, and at ss
neither the arm nor the gate work at 1.5 GHz (the gate never closes and
passes all 67 edges of the run). These are over-speed cases. At the slow
crossings the ring never comes near 1.2 GHz (code 127 gave 727 MHz in the
dac_ring run at ss_hot with --at temp=-40 on the first cut of the DAC and
ring). A copy of the bench with that case moved to 900 MHz, run at ss_cold,
gives one fclk edge, 24 gated cycles and a decode margin of 219 ps, so the
arm holds there up to at least 900 MHz. Edge FCW and the gate are needed
only near lock, below 625 MHz in any case, and there the 437.5 and 600 MHz
cases pass in full at every run. The count, which must hold up to the top
frequency, is right everywhere. The decode margin at ss_cold (1716 ps) is
the smallest of all runs, so it is worth holding as a row at that crossing.

The bench's step ceiling is 25 ps. Against the former 10 ps that takes a
run from 1.8 to 0.8 CPU-minutes at tt and moves the margins by about 5 ps
(ss_hot: 1765 ps before, 1761 ps after). Every pass or fail stays as it was
at tt, ss_hot and ff_cold.

Early/late flop (benches/sampler.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flop is fed as in the top. REF comes through 100 ohm with 100 ps
edges into the phase generator, which makes win and clr. ARM and PRESET
come as the logic drives them at N = 2, at the supply level through 300 ohm,
100 ps after each REF falling edge. The LDO, bias and DAC (coarse 64, fine
256) feed the ring, which is held stopped so that only its bias (vn, vp)
reaches the replica stage. The counter and output buffer are present as
their gates on win and clr, and early goes up to the logic through a level
shifter into one standard-cell input. The flop's clock is one edge through
a NAND and an lvt inverter sized as the counter's arm gate.

Two bursts at N = 2 and 60 % REF duty cycle, which leaves 16 ns from the
capture to the next start, check the sequence. An edge 1 ns before the close
must read early at the capture, the clear that the same capture edge starts
must reach the logic input at least 300 ps after that edge, the flop must be
cleared before the next start edge, and a burst with no edge FCW must read
late (sequence = 1). The resolve time then comes from 18 runs that bisect
the clock edge on the window's close, to within about 35 fs, and is the
longer of the clock-to-settled times (10 % of the rail) on the two sides.
The budget is a resolve time within 10 ns. The resolve time depends on how
close the last step lands, so it moves by about 100 ps between nearly equal
runs.

The earlier bench started its ring on win with no phase generator in front
and read a lock-point offset of +105 ps. The replica path copies the phase
generator's run drivers, so that figure stood for nothing, and the bench no
longer prints an offset. The lock-point offset stays the loop bench's figure
(loop.lock_offset_ps). The switch point below is the clock time, at the
pins, at which the flop changes its answer, taken after the REF edge that
closes the window. It contains the phase generator's window delay and the
replica path and is printed for reference only.

The rows are from the present design, in which one pre-driver drives both
replica halves, through an inverter to one and an always-on transmission
gate to the other, and the DAC is the current ladder. The LDO has its
270 kohm first-stage resistor and the ring is extracted. The corners are
hand runs of ``signoff sim signoff/kapwake.toml sampler``, because no row
of signoff/kapwake.toml reads this bench.

==============  =======  ======  =====  ========  ============  =================  ==========  =========================  ========  =================  ======
run             process  VDD     temp   passives  resolve (ps)  capture hold (ps)  clear (ps)  cleared before start (ns)  sequence  switch point (ps)  result
==============  =======  ======  =====  ========  ============  =================  ==========  =========================  ========  =================  ======
tt              tt       1.8 V   27 C   typical   630           1676               234         14.7                       1         909                pass
ss_hot          ss       1.71 V  105 C  high      716           1947               291         14.6                       1         1026               pass
ff_cold         ff       1.89 V  -40 C  low       661           1469               194         14.8                       1         804                pass
ss_cold         ss       1.71 V  -40 C  high      681           2181               301         14.3                       1         1165               pass
ff_hot_low      ff       1.71 V  105 C  low       667           1355               199         15.0                       1         783                pass
ss_lowrc_hot    ss       1.71 V  105 C  low       598           1882               286         14.6                       1         958                pass
ss_lowrc_cold   ss       1.71 V  -40 C  low       1023          2088               282         14.4                       1         1087               pass
ff_highrc_cold  ff       1.89 V  -40 C  high      507           1530               202         14.8                       1         823                pass
ff_highrc_hot   ff       1.71 V  105 C  high      656           1414               206         14.9                       1         837                pass
==============  =======  ======  =====  ========  ============  =================  ==========  =========================  ========  =================  ======

Every run passes. The longest resolve time is 1023 ps (ss_lowrc_cold), far inside
the 10 ns.

Phase generator (benches/phasegen.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is start and stop paths matched within 20 ps. The bench also
needs a clear that starts at least 300 ps after the capture edge, a gap
between run and runb, and the N = 2 sequence (n2_check) at 40 % and 60 %
REF duty cycle.

==============  =======  ======  =====  ========  ====================  ========================  =================  =====  ======
run             process  VDD     temp   passives  start/stop skew (ps)  clear after capture (ps)  run/runb gap (ps)  N = 2  result
==============  =======  ======  =====  ========  ====================  ========================  =================  =====  ======
tt              tt       1.8 V   27 C   typical   2.1                   1035                      15.4               1      pass
ss_hot          ss       1.71 V  105 C  high      7.0                   1177                      23.3               1      pass
ff_cold         ff       1.89 V  -40 C  low       3.5                   936                       13.0               1      pass
ss_cold         ss       1.71 V  -40 C  high      8.7                   1451                      9.4                1      pass
ff_hot_low      ff       1.71 V  105 C  low       8.2                   785                       20.4               1      pass
ss_lowrc_hot    ss       1.71 V  105 C  low       7.0                   1177                      23.3               1      pass
ss_lowrc_cold   ss       1.71 V  -40 C  low       8.7                   1451                      9.4                1      pass
ff_highrc_cold  ff       1.89 V  -40 C  high      3.5                   936                       13.0               1      pass
ff_highrc_hot   ff       1.71 V  105 C  high      8.2                   785                       20.4               1      pass
==============  =======  ======  =====  ========  ====================  ========================  =================  =====  ======

Output buffer (benches/outbuf.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The budget is an edge of at most 150 ps from 20 to 80 % into the 100 fF
pad-driver input. Power is budgeted at tt alone and is listed for
reference.

==============  =======  ======  =====  ========  =================  ==========  =========================  =================  ======
run             process  VDD     temp   passives  edge 20-80 % (ps)  delay (ps)  duty error at 1.2 GHz (%)  power, N = 4 (uW)  result
==============  =======  ======  =====  ========  =================  ==========  =========================  =================  ======
tt              tt       1.8 V   27 C   typical   91.1               259         0.16                       81                 pass
ss_hot          ss       1.71 V  105 C  high      119.8              333         0.88                       81                 pass
ff_cold         ff       1.89 V  -40 C  low       68.1               203         -0.59                      81                 pass
ss_cold         ss       1.71 V  -40 C  high      133.7              338         -1.26                      78                 pass
ff_hot_low      ff       1.71 V  105 C  low       79.4               233         -0.03                      68                 pass
ss_lowrc_hot    ss       1.71 V  105 C  low       96.0               316         0.89                       68                 pass
ss_lowrc_cold   ss       1.71 V  -40 C  low       105.3              320         -0.47                      66                 pass
ff_highrc_cold  ff       1.89 V  -40 C  high      86.4               214         -0.90                      96                 pass
ff_highrc_hot   ff       1.71 V  105 C  high      99.4               247         -0.08                      81                 pass
==============  =======  ======  =====  ========  =================  ==========  =========================  =================  ======

Level shifter (benches/lsup.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture gives the shifter no budget of its own. The count and the
early/late bit must reach the logic well before the capture edge, 16 ns
after the window closes at 40 % REF duty cycle, so we judge its settling
against 2 ns.

==============  =======  ======  =====  ========  ===============  ===============  ===========  ===========  ======
run             process  VDD     temp   passives  delay rise (ps)  delay fall (ps)  settle (ns)  static (nA)  result
==============  =======  ======  =====  ========  ===============  ===============  ===========  ===========  ======
tt              tt       1.8 V   27 C   typical   137              401              0.46         0.2          pass
ss_hot          ss       1.71 V  105 C  high      178              537              0.63         2.0          pass
ff_cold         ff       1.89 V  -40 C  low       112              301              0.34         0.0          pass
ss_cold         ss       1.71 V  -40 C  high      185              551              0.62         0.0          pass
ff_hot_low      ff       1.71 V  105 C  low       109              346              0.41         47.3         pass
ss_lowrc_hot    ss       1.71 V  105 C  low       178              537              0.63         2.0          pass
ss_lowrc_cold   ss       1.71 V  -40 C  low       185              551              0.62         0.0          pass
ff_highrc_cold  ff       1.89 V  -40 C  high      112              301              0.34         0.0          pass
ff_highrc_hot   ff       1.71 V  105 C  high      109              346              0.41         47.3         pass
==============  =======  ======  =====  ========  ===============  ===============  ===========  ===========  ======

LDO (benches/ldo.sp)
~~~~~~~~~~~~~~~~~~~~

The budget is regulation at VDD = 1.68 V and full load, at least 33 dB of
rejection at 10 MHz for VDD from 1.68 to 1.74 V, a droop of at most 15 mV
from the fourth cycle and a quiescent current of at most 60 uA. The bench
includes the bias, so vreg follows its reference.

The rows are from the present design. A 270 kohm resistor from the first
stage's output to the mirror's diode node sets the first stage's gain in
place of the lag-lead network, so vreg lies on a load line, and from the
sleep load at the run's own supply to full load at 1.68 V it falls by 14 to
26 mV. The LDO takes the bias's half-size output and mirrors its tail from
it at about 4:1, so its tail current is the same as before (within 0.7 % at
the corners), and every figure moved by at most 0.3 dB and 0.2 mV against
the full-size output.

==============  =======  ======  =====  ========  ========  ==================  ==============================  ==========  ==============  =====================
run             process  VDD     temp   passives  vreg (V)  vreg at 1.68 V (V)  rejection, 1.68 to 1.74 V (dB)  droop (mV)  quiescent (uA)  result
==============  =======  ======  =====  ========  ========  ==================  ==============================  ==========  ==============  =====================
tt              tt       1.8 V   27 C   typical   1.508     1.488               40.3                            13.0        31.7            pass
ss_hot          ss       1.71 V  105 C  high      1.529     1.514               42.8                            14.5        31.7            pass
ff_cold         ff       1.89 V  -40 C  low       1.502     1.476               33.5                            11.9        32.0            pass
ss_cold         ss       1.71 V  -40 C  high      1.535     1.521               38.6                            12.4        29.2            pass
ff_hot_low      ff       1.71 V  105 C  low       1.493     1.478               38.4                            15.4        37.1            fail, droop
ss_lowrc_hot    ss       1.71 V  105 C  low       1.573     1.557               31.4                            15.3        41.6            fail, rejection, droop
ss_lowrc_cold   ss       1.71 V  -40 C  low       1.568     1.553               33.3                            13.1        37.6            pass
ff_highrc_cold  ff       1.89 V  -40 C  high      1.470     1.444               36.8                            11.4        24.5            pass
ff_highrc_hot   ff       1.71 V  105 C  high      1.451     1.436               44.4                            14.7        28.1            pass
==============  =======  ======  =====  ========  ========  ==================  ==============================  ==========  ==============  =====================

vreg holds at 1.68 V and full load in every run, and the quiescent current
stays far inside its budget. Two crossings miss.

At ss, 1.71 V and 105 C with low passives the rejection is 31.4 dB, 1.6 dB
short. vreg sits at 1.557 V at 1.68 V there and leaves 123 mV across the
pass device, and the same run gives 40.7 dB at 1.74 V, so the loss is at
the ripple trough. The lag-lead network held 33.7 dB at about the same
headroom, so we read the miss as less loop gain at 10 MHz from the
resistive first stage than from the network. The droop is 15.4 and
15.3 mV at the two 105 C crossings with low passives, 0.3 to 0.4 mV over
its budget. It grows by 2 to 4 mV from -40 to 105 C and by about 0.7 mV
from high to low passives, where the resistor that sets the first stage's
gain and the MIM part of the output capacitor are both at their low ends.

A gate stage at twice the current (the sink xmm at 2:1 with xmn, the
replica diode xmd at 1:50 of the pass) with a 0.3 pF lead met every
crossing in this bench, with 33.4 dB and 13.5 mV at ss_lowrc_hot and at
least 64.4 degrees of phase margin (loop-gain deck broken at xm1's gate,
scratch). Together with the DAC's faster reference it broke the model
bench's settling between N = 2 and N = 16 and the compare bench in CI, so
it was set back. The three attempts are recorded under crossings-ldo in
doc/attempts.

The rejection is also close to its budget at ff_cold (33.5 dB) and at ss
with low passives and -40 C (33.3 dB). Note that vreg spans 1.44 to 1.57 V
over the crossings against 1.50 to 1.53 V over the corners, because vref
moves with the resistors' spread. The DAC's currents are V/R of vreg, so
the band runs at the crossings see that spread as well. An LDO run takes
about 0.2 CPU-minutes. The runs are build/signoff/crossings-ldo-RUN of
commit 44d1e2c, made without mismatch samples.

Bias (benches/bias.sp)
~~~~~~~~~~~~~~~~~~~~~~

The budget is a start at every corner and at most 30 uA from VDD.

The LDO output is half the DAC output (xp3 at half width) and the LDO
mirrors it back to its former tail, because every branch of the bias scales
with 1/R and the full-size outputs drew 30.8 uA at ss, 1.71 V, 105 C with
low passives. The core, the reference branch and the DAC output are as
before, and vref and the DAC output read the same as before to the last
printed digit in every run below. A bias run takes a few CPU-seconds.

==============  =======  ======  =====  ========  ===================  ===================  ========  =======  ======
run             process  VDD     temp   passives  supply current (uA)  LDO / DAC out (uA)   vref (V)  started  result
==============  =======  ======  =====  ========  ===================  ===================  ========  =======  ======
tt              tt       1.8 V   27 C   typical   16.9                 4.19 / 8.37          0.746     1        pass
ss_hot          ss       1.71 V  105 C  high      18.2                 4.56 / 9.12          0.755     1        pass
ff_cold         ff       1.89 V  -40 C  low       15.8                 3.88 / 7.75          0.744     1        pass
ss_cold         ss       1.71 V  -40 C  high      12.3                 3.04 / 6.08          0.763     1        pass
ff_hot_low      ff       1.71 V  105 C  low       22.7                 5.68 / 11.34         0.735     1        pass
ss_lowrc_hot    ss       1.71 V  105 C  low       24.6                 6.18 / 12.35         0.775     1        pass
ss_lowrc_cold   ss       1.71 V  -40 C  low       16.7                 4.15 / 8.29          0.778     1        pass
ff_highrc_cold  ff       1.89 V  -40 C  high      11.7                 2.85 / 5.70          0.730     1        pass
ff_highrc_hot   ff       1.71 V  105 C  high      16.9                 4.20 / 8.38          0.716     1        pass
==============  =======  ======  =====  ========  ===================  ===================  ========  =======  ======

The largest draw is 24.6 uA at ss_lowrc_hot, against 30.8 uA before. Two
earlier changes that halved the reference branch moved vref by 48 and
17 mV and were dropped. The three attempts are recorded under
crossings-bias in doc/attempts. The twice
larger mirror gain raises the LDO tail's current noise from 40 to 54 nA rms
(1 kHz to 100 MHz, .noise on a scratch copy of the LDO bench at tt), but the
tail is common to both inputs of the first stage, and vreg's noise moved by
0.3 %. The runs are build/signoff/crossings-bias-RUN of commit 44d1e2c.

DAC and ring
------------

The DAC and ring have two shortest benches, dac_ring (band, coarse steps
and fine range) and nextburst (share of a fine step in the next burst at
N = 2, 60 % REF duty). Their budgets are the specification's rows (code 0
at most 375 MHz, code 127 at least 600 MHz, coarse steps at most 20 MHz,
fine range at least 60 MHz), the architecture's frequency plan (code 0 at
most 330 MHz at the fastest crossing, code 127 at least 800 MHz at the
slowest, fine range 80 to 130 MHz) and the project row of at least 90 % in
the next burst. The slowest and fastest crossings are rows of
signoff/kapwake.toml and so run in CI. The passives against the
transistors run from benches/crossings.toml with ``make crossings``.

The design changed twice while these ran. The first cut is the DAC and
ring of the first closed loop. The second had the fast bias path and the
moved band. The final design adds the larger bias diodes and the long lvt
DAC mirror that lower the bias noise. Every figure is from the schematic
through ``signoff sim``.

dac_ring (MHz)
~~~~~~~~~~~~~~

==============  ======  ==============  =====  ======  =========  ======  =====================================
run             design  crossing        low    high    max step   fine    result
==============  ======  ==============  =====  ======  =========  ======  =====================================
ss_cold         first   slowest         141.1  726.6   10.3       56.8    fine range below 60
ff_hot_low      first   fastest         408.4  1079.1  12.5       143.0   code 0 above 375
tt              second                  174.6  868.8   11.5       145.6   pass, fine above the plan's 130
ss_hot          second                  188.1  798.9   10.6       121.9   pass
ff_cold         second                  164.9  946.7   11.6       163.6   pass, fine above 130
ss_cold         second  slowest         101.4  702.3   9.6        87.9    pass, high below the plan's 800
ff_hot_low      second  fastest         298.1  1069.4  15.1       242.7   pass, fine above 130
ss_lowrc_hot    second  passives        240.9  902.1   13.7       183.2   pass, fine above 130
ff_highrc_cold  second  passives        118.0  776.2   8.5        109.8   pass, high below 800
tt              final                   152.8  888.7   10.8       169.8   pass, fine above 130
ss_hot          final                   136.7  800.6   10.4       132.1   pass, fine above 130
ff_cold         final                   176.0  1016.5  12.3       222.9   pass, fine above 130
ss_cold         final   slowest         n/a    725.4   8.7        100.7   pass, high below 800
ff_hot_low      final   fastest         225.0  n/a     13.7       251.5   pass, fine above 130
ss_lowrc_hot    final   passives        188.0  895.0   13.4       203.4   pass, fine above 130
ff_highrc_cold  final   passives        125.2  881.3   9.3        154.0   pass, fine above 130
==============  ======  ==============  =====  ======  =========  ======  =====================================

The final slowest and fastest crossings give only the figures that their
rows read. Every final run meets the specification's rows. The plan's
800 MHz at the slowest crossing and its 130 MHz ceiling on the fine range
are missed, which signoff/pending lists (band-margin).

The ring has since been drawn, and every bench that uses it simulates the
netlist that signoff extracts from its layout. The LDO then lost its
lag-lead network. On that design dac_ring ran once at each corner and
crossing: the corners and the slowest and fastest crossings in the CI run
of signoff/kapwake.toml, the four passives crossings from
benches/crossings.toml (``make crossings``, with the ring's layout key)
without mismatch samples.

==============  ==============  =====  =====  =========  ======  =========================
run             crossing        low    high   max step   fine    result
==============  ==============  =====  =====  =========  ======  =========================
tt                              209.5  863.2  13.5       185.8   pass, fine above 130
ss_hot                          187.2  789.4  12.9       142.5   pass, fine above 130
ff_cold                         245.6  965.7  15.0       242.2   pass, fine above 130
ss_cold         slowest         n/a    693.5  11.9       82.3    pass
ff_hot_low      fastest         318.6  n/a    15.8       296.6   pass, fine above 130
ss_lowrc_hot    passives        250.7  861.0  16.0       225.7   pass, fine above 130
ss_lowrc_cold   passives        188.2  763.5  15.0       144.3   pass, fine above 130
ff_highrc_cold  passives        176.4  870.6  11.2       162.6   pass, fine above 130
ff_highrc_hot   passives        237.7  950.3  12.9       202.5   pass, fine above 130
==============  ==============  =====  =====  =========  ======  =========================

The DAC staircase now takes a 10 ns largest step. In the two-core CI run
of the final code the corners and the slowest and fastest crossings read
within 0.33 MHz of the table (ss_hot: largest step 12.8, fine range
142.2; slowest crossing: largest step 12.0, fine range 82.3); the
passives crossings were not rerun.

For the drawn ring the plan asks that the band still covers 375 to
600 MHz with a fine range of at least 70 MHz. Every run meets the
specification's rows and that plan. The smallest coarse step of the
nominal runs is 0.23 MHz (ss_lowrc_cold), so the bank stays monotonic
there too. A passives run takes 1.5 to 3.2 CPU-minutes.

The DAC is now the current ladder (doc/design_failures.rst, DAC current
noise at the low end of the band). On it dac_ring ran again at every
corner and crossing: the corners and the slowest and fastest crossings in
the sign-off run of signoff/kapwake.toml on this design, the four passives
crossings, and the slowest and fastest again, from benches/crossings.toml
without mismatch samples. The slowest and fastest crossings read the same
in both.

==============  ==============  =====  ======  =========  ======  =========================
run             crossing        low    high    max step   fine    result
==============  ==============  =====  ======  =========  ======  =========================
tt                              213.7  862.5   14.5       208.7   pass, fine above 130
ss_hot                          201.4  783.4   12.7       156.5   pass, fine above 130
ff_cold                         230.4  972.8   16.7       283.6   pass, fine above 130
ss_cold         slowest         162.9  694.5   12.1       92.9    pass
ff_hot_low      fastest         283.1  1045.0  17.5       353.3   pass, fine above 130
ss_lowrc_hot    passives        262.4  862.1   15.9       250.6   pass, fine above 130
ss_lowrc_cold   passives        216.9  767.3   14.7       161.8   pass, fine above 130
ff_highrc_cold  passives        170.4  873.4   13.7       194.7   pass, fine above 130
ff_highrc_hot   passives        214.4  941.9   14.4       236.3   pass, fine above 130
==============  ==============  =====  ======  =========  ======  =========================

Every run meets the specification's rows and the drawn-ring plan. The
largest step, 17.5 MHz at the fastest crossing, is 1.7 MHz above the DAC
before, and the fine range is 5 to 19 % wider, which the slowest
crossing's 80 MHz floor asked for (doc/design_failures.rst). The smallest
coarse step of these nominal runs is 0.55 MHz (ss_lowrc_cold).

nextburst (share in the next burst, %)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows are from the present design, with the ring extracted from its
layout, the LDO's 270 kohm first-stage resistor and the current-ladder
DAC, on the deck that runs both copies on one fixed 50 ps grid at the
default reltol. The corners are from the sign-off run of
signoff/kapwake.toml on this design, and all six crossings from
benches/crossings.toml. The last column but one is the frequency change of
a one-code step.

==============  ======  ======  =======  =======  ======  ===============  ======
run             up 1    down 1  up 64    down 64  min     one code (MHz)   result
==============  ======  ======  =======  =======  ======  ===============  ======
tt              100.7   101.4   100.2    100.4    100.2   0.384            pass
ss_hot          99.6    101.3   100.7    100.7    99.6    0.419            pass
ff_cold         100.4   101.0   100.1    100.2    100.1   0.464            pass
ss_cold         100.8   101.3   100.7    100.8    100.7   0.411            pass
ff_hot_low      100.5   101.3   100.1    100.1    100.1   0.437            pass
ss_lowrc_hot    99.8    100.9   99.8     99.8     99.8    0.416            pass
ss_lowrc_cold   100.6   101.3   100.4    100.4    100.4   0.322            pass
ff_highrc_cold  101.7   101.9   99.9     100.9    99.9    0.384            pass
ff_highrc_hot   101.9   101.9   101.6    101.3    101.3   0.482            pass
==============  ======  ======  =======  =======  ======  ===============  ======

Every run meets the budget, and the smallest share is 99.6 % (ss_hot).
With the DAC before, the first burst after a step moved 4 to 21 % further
than the second (shares of 104.3 to 120.9 %); with the current ladder it
moves within 2 % of the second. A one-code share carries a few percent of
numerical uncertainty: it moved by 3 to 6 points between 50 ps and 25 ps
grids at ff_cold on an earlier design.

Loop at ss with low passives, hot
---------------------------------

The loop bench (``loop`` in benches/crossings.toml, FCW = 24, N = 4, 11
bursts, extracted ring) ran once at ss_lowrc_hot with the logic that drops
locked on a run's movement and with the run extended past the last capture.
It locked at every judged burst with 0.0125 % of frequency error, 0.90 % of
period error and a lock point of +4.8 ps, and the logic's locked output rose
at the capture of burst 11, the last one. The run before the extension
stopped on that capture and reported that locked never rose, where a
16-burst run of the same deck showed it rising there.
