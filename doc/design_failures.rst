Design failures
===============

Each note gives what went wrong while the blocks were designed, why, and what
fixed it. Figures are from schematic runs at tt unless a note says otherwise.

LDO and bias
------------

MIM ``mult`` does not scale capacitance
    The kit's MIM model uses ``mult`` only in its mismatch term, so an output
    capacitor of 330 units simulated as 1.8 pF and hid the real loop. Every
    array now carries ``m=N`` beside ``mult=N``.

Bias core miswired
    One core device had its drain on a dangling net, so the core never ran and
    the start-up branch alone held 0.26 uA. It now drives the mirror diode.

Start-up never released
    A pull-up of W 0.42 and L 8 outran its sink and kept injecting current. A
    single L 50 device instead has no model bin ("could not find a valid
    modelname"). Two L 20 devices in series with a sink four times the core
    diode release cleanly at every corner.

Single-stage LDO collapsed
    With the pass at L 0.15 and 0.2 to 0.3 V across it, the pass carried far
    less than its replica at 0.85 V, the loop transconductance was 3.5 mS and
    vreg sat at 1.36 V at vdd = 1.68 V. The error amplifier became three
    stages.

Rail-referenced gate drive gave 1 to 8 dB of rejection
    The first stage's output follows vdd, but an NMOS second stage sensed it
    against ground, so vdd ripple became gate drive. The second stage is now a
    PMOS, and the compensation network returns to vdd.

Second-stage mirror in triode at full load
    At W 2 and L 1 it could not sink the 14 uA needed. It is now W 8, L 0.5.

Bias ripple cost 10 to 14 dB of LDO rejection
    The bias mirror gate had 30 fF to ground against 200 fF to vdd, so the
    currents moved by 10 % with 10 MHz ripple and the LDO tail followed.
    1.8 pF from the mirror gate to vdd brings that to 1 %.

Pass at L 0.15
    Its output conductance of 1 to 1.8 mS capped rejection at 28 dB at
    ff_cold and 1.68 V, and at W 200 the saturation margin at ss_hot was 6 mV.
    The pass is now W 500, L 0.18.

Bias current over budget at fast and hot
    With 10 uA outputs the bias drew 33.9 uA at ff, 105 C and 1.71 V. The
    outputs were scaled to 8.4 uA at tt, so the DAC and LDO tails see 6 to
    11.6 uA over the corners and crossings. With low passives at ss, 1.71 V
    and 105 C the bias still drew 30.8 uA. Halving the reference branch
    moved vref by 17 to 48 mV. The LDO output is now half the DAC output and
    the LDO mirrors its tail back at about 4:1, for 24.6 uA at most.

Reference line regulation
    With an L 0.5 mirror, vreg fell 15 to 24 mV from the corner supply to
    1.68 V. An L 1 mirror holds that to 9 to 15 mV.

Fixed-gain first stage at the hot crossings
    With the 270 kohm resistor in place of the lag-lead network the LDO
    bench reads 15.5 mV of droop at ff and at ss with low passives, both at
    1.71 V and 105 C, against 15 mV, and 31.4 dB of rejection at 10 MHz at
    the latter against 33 dB. There vreg is 1.557 V at the 1.68 V trough,
    123 mV below it, and the lag-lead network had held 33.7 dB at the same
    headroom, so the fixed-gain stage leaves less loop gain at 10 MHz. The
    droop grows by 2 to 4 mV from -40 to 105 C and by 0.6 to 0.9 mV more
    with low passives. More tail current with a smaller resistor fixed the
    droop but left 31.9 dB and cost phase margin, and a 1:50 gate replica
    with a 405 kohm resistor lost 0.6 dB at ss with low passives and -40 C.
    Running the gate stage at twice the current (the sink at 2:1 with xmn,
    the replica at 1:50) moved the gate's pole up without moving vreg, and a
    0.3 pF lead spent that margin: 33.4 dB and 13.5 mV at ss, 1.71 V, 105 C
    with low passives, and every crossing met in the LDO bench. In the
    clean-clone CI run of 363d0f7, with the DAC's faster reference, the
    model bench then read N = 16 against N = 2 as 0.196 % at tt (0.039 %
    without the LDO change), with a regulator step of 0.29 % against
    -0.007 % in its fit, and the compare bench stopped at tt with the
    transistors 0.18 % off 575 MHz before the step. The LDO was set back,
    and the miss stands (signoff/pending, crossings-ldo).

Loop logic
----------

Count model in the first loop
    The first behavioural oscillator counted floor(f T) edges, which put lock
    at the bottom of the dead band, so every dip moved the coarse code. The
    counter's enable is retimed on falling edges, which makes C = round(f T)
    with half a period of margin, and the stand-in now counts that way.

Fine-end handover overflowed
    The first version applied the bang-bang step as well as the move back by
    the ratio, which still overflowed when g = 64 exceeded the ratio of 32.
    The handover now drops the step, so it carries only the coarse step's
    error.

Period error from the bridge
    An output gate made from XSPICE bridges moved each output edge by up to
    one time step and showed 0.73 % of period error. The stand-in gate is now
    analog, and the error fell to about 0.1 %.

Phase generator, output buffer and level shifter
------------------------------------------------

Slow and skewed first phase generator
    REF to run took 590 ps, with 146 ps between the rise and fall of run and
    58 ps of skew on win. The flop's inverted clock was taken from its true
    clock and lagged it by 50 ps, which delayed the slave's edge. The
    inverted clock now comes from ref in one stage and no net drives more
    than three gates. The skews are now below 9 ps.

run and runb overlapped
    The transmission-gate path that makes runb was slower than the
    pre-driver of run, so the rising phase led by 27 to 39 ps. Final drivers
    with strong NMOS, fed from a pre-driver of the same skew, make the falling
    phase lead at every corner.

Overlap at slow and cold
    Every corner passed, but ss at -40 C gave a gap of -9 ps, because the gap
    shrinks in the cold. A weaker final PMOS and a retrimmed NAND give at
    least 9.4 ps.

The ring's own switches as the load
    With the ring's real start switches as the bench load, the run skew rose
    to 14 ps at ff_cold. The NAND PMOS is now 5 um and the final PMOS 3.5 um,
    for 8.7 ps at worst.

Clear delay of 3.8 ns
    The delay line of L 1 devices behind a four-high PMOS stack was far
    longer than the 300 ps that the capture needs. A line of L 0.3 devices
    gives 0.79 to 1.45 ns.

Output duty-cycle distortion
    The level shifter's slow rise gave +4.1 % of duty error at 600 MHz. The
    first inverter and the pre-driver are now skewed the other way, for at
    most 0.7 % (1.55 % at 1.2 GHz).

run faster than clk_out
    The run channel was 80 ps faster than the clock channel. It now shares
    the clock channel's pre-driver with a third-size shifter, and the two
    paths differ by 23 to 30 ps.

Counter and early/late flop
---------------------------

Half-period decode missed at ss_hot
    From the rising edge of out to the fifth bit settling took 0.80 to
    0.84 ns, and the decode of count = last added 0.21 ns, so the decode
    settled only 18 ps ahead of the falling edge that retimes it. The decode
    is now pipelined: count = last - 1 (from a static borrow chain on l0 to
    l5) is sampled on the rising edge that brings the count to last, and
    armq is retimed on the falling edge after it. That leaves a whole ring
    period, 1.77 ns of margin at FCW = 17 and ss_hot.

Slow retiming flops
    Minimum buffers on out drove three flops' clocks, for about 450 ps from
    clock to output at ss_hot. The buffers are now 0.84/1.68 and the slave
    switches of those flops smaller.

Clear lost at ff_cold
    The 0.42 um reset PMOS of the first slave lost to its keeper, so stage 0
    could leave the clear at 1, for a count of 25 and 23 output cycles. The
    reset PMOS is now 1.26 um.

Replica path out of step with the ring
    The replica was first copied from an older ring netlist and ran about
    1 ns slow. Once the sizes matched, the lock point was still 259 ps late
    at tt, from a complementing pass gate (43 ps), the flop's own setup time
    (about 100 ps) and extra load on the replica. win now drives the replica
    switch directly, a stronger inverter makes its complement, four
    inverters in the flop's clock path give back the setup time, and the
    replica's dummy load is one inverter input.

DAC and ring
------------

Ring too slow
    With minimum inverters each phase was swamped by its load, for 143 MHz
    at 20 uA and about 460 MHz at most. The stage inverters are now 2/4 um at
    minimum length and the current sources 8/32 um at L 0.3.

Ring latched
    Cross-coupling as strong as the main inverters held the stages static. It
    is now one fifth of the main pair.

PMOS too weak at long length
    pfet_01v8 has a threshold near 1 V at L 0.3 and above, so the opamp loads
    and M1 at L 1 to 2 could not conduct and the DAC settled in a false state.
    The DAC's PMOS are now L 0.18, and the ring's PMOS sources 32 um wide.

DAC not monotonic at mid-scale
    The step from code 63 to 64 was -2.3 MHz. Driver on-resistance times the
    leg current was comparable to an LSB, and one dummy carried two legs. The
    unit resistor was doubled, the upper drivers scaled with bit weight, and
    each dummy separated.

Slow DC solutions
    Dummy start switches with floating far ends slowed convergence. Each is
    now tied back onto its own phase node.

Start-up kickback
    With 0.8 pF hold capacitors vp was kicked 9 mV at the start, period 1 was
    4.5 % short and period 4 still 1.3 %. Cp is now 3.2 pF (returned to vreg)
    and Cn 1.6 pF.

Low end moved with M1's width
    Widening M1 and its output copy for matching moved coarse code 0 from 226
    to 312 MHz, because their current ratio depends on drain voltage in weak
    inversion. Node A's reference moved from 10/18 to 13/24 of vreg.

Integration
-----------

Phases loaded unequally in the top
    The first dac_ring bench loaded every phase with two small inverters,
    while in the top only out carried a load, the counter's input (2.8 um of
    NMOS and 4.2 um of PMOS gate). In the first closed loop at tt the ring
    ran 17 % faster than the bench had found for the same codes, and the
    count read 27 where the search expected 24. Every stage output now drives
    one equal buffer inside the ring, out is the buffered tap, and the benches
    load out with the counter's input. Bench and top now agree.

Behavioural ring with a transistor counter
    With the ring and DAC still behavioural and the counter and early/late
    flop as transistors, the loop bench did not finish in 30 minutes. The
    stand-in ring's output chatters near its threshold when it stops, and the
    transistor counter followed every glitch with tiny time steps. The stand-in
    is only a swap aid, so the ring and DAC went in together with the counter
    and flop.

Fine ladder too slow for the loop
    The first closed loop on transistors at tt never locked. After a fine
    code change the ring frequency moved only a quarter of the way in the
    next burst and needed four bursts to settle, so the bang-bang loop kept
    stepping at g = 32 long after it had crossed the lock point, and it
    overshot by 20 MHz. A burst-by-burst step test traced the delay to the
    fine ladder: its 8R units were 1.41 um wide and 1255 um long, about
    190 fF of poly to substrate each on 289 kohm, for a time constant of
    about 240 ns. The fine units are now 0.35 um wide and 290 um long, with
    the same resistance, and the step is complete in the next burst. The
    coarse ladder keeps its wide units for matching.

Uncompensated start delay
    run rises 89 to 134 ps after win in the phase generator, so the ring
    starts that much after the window opens, while the replica path in front
    of the early/late flop began at win. That locks the ring fast by the same
    delay, 0.22 to 0.34 % at 600 MHz. The replica path now starts with a copy
    of the phase generator's two run drivers.

Loop run time
    A maximum time step of 20 ps over the whole run cost 11 ms a step with
    half the blocks as transistors, and the whole transistor loop then took
    about 46 ms a step. The bench now lets the truncation-error control
    choose the step under a 1 ns ceiling, which gives about 45 points a
    nanosecond while the ring runs and few while it sleeps, and it uses the
    KLU solver, which was about a third faster than the default here. On a
    200 ns check at tt the two changes together ran 2.2 times faster and
    moved the span of 24 cycles by 3 ps.

Bias path and band, second loop
-------------------------------

vn preset switch nearly off
    The vn preset switch was a plain NMOS and PMOS pair driven from the 1.5 V
    rail. With vn at about 0.87 V both halves had little overdrive, about
    40 kohm in all, and Cn settled with a 50 to 60 ns time constant. This,
    more than the late PRESET, kept a fine step from reaching the next burst
    (L1). The switch is now an lvt NMOS beside an lvt PMOS whose well is
    tied to vn, so it has no body effect, and stays near a kilohm over the
    range of vn.

Fine ladder of 8R units
    Even on narrow poly the fine LSB settled with a 25 to 30 ns time
    constant, far too slow for the 16 ns between capture and start at N = 2.
    The fine ladder now has units of about R (0.35 um wide) and one 9R
    output resistor, so a coarse step is 20 fine codes rather than 32. The
    larger fine LSB also lifts the fine range at the slowest crossing from
    57 to 88 MHz.

Hold capacitors on eighth-size diodes
    Cp of 3.2 pF on an eighth-size PMOS diode settled with a 15 to 25 ns time
    constant. The bias diodes are now a quarter of a stage, and Cn and Cp are
    0.8 pF. The cost is kickback (see the next note).

Kickback back with smaller hold capacitors
    With Cp at 0.8 pF the start edge pulls vp down by about 10 mV at tt, and
    periods from the fourth cycle lengthen by 1.4 % over ten cycles. That is
    inside the 2 % settling row (1.2 to 1.4 % in the loop at the corners) but
    over the architecture's 0.5 % kickback budget.

Divider slip
    12/23 of vreg was taken as lower than 13/25 when it is higher, which
    raised the code-0 current. The run at the fastest crossing caught it.
    Node a now sits at 4/7 of vreg, and the fine ladder's extra section is
    held at vreg, which moves the band down by about ten coarse steps.

A next-burst bench with one copy read -61 %
    After the operating point the regulator rings from burst to burst by
    more than a one-code step, so a single copy could not separate a code
    step from the regulator. The bench runs a second copy at fixed codes on
    the same time grid and takes the difference.

dac_ring's first window too short
    Code 0 now runs near 100 MHz at the slowest crossing, where the old 50 ns
    window missed the eighth edge. The first window is 250 ns.

Loop bench's preset search at slow and cold (L3)
    The search measured nine edges in a fixed 32 ns window, which a code
    near 100 MHz cannot fill. The window now follows the frequency that the
    search expects, a fifth of code 40's for the low end. A first version
    took a straight line through codes 40 and 100, which overestimates
    code 0 on the steep low end of the curve, and failed the same way.

Logic, second loop
------------------

One-count FCW step went the wrong way
    The working FCW was updated before the step's direction was taken from
    the old and new values, so a change from 23 to 24 moved the coarse code
    down by CPC. The unit test and the logic bench caught it. The direction
    now comes from the registered state.

early folded into the next-state logic
    Synthesis folded the early/late select into the candidate logic and into
    flop enables, which left early eight cells deep (-0.96 ns at the slow
    corner) although the RTL computed every candidate ahead. The select
    lives in its own module, kapwake_select, kept as a hierarchy level, and
    early is now two to three cells deep (+1.76 ns in a scratch timing run,
    not the flow).

RATIO default of 32
    The second loop's DAC gives 20 fine codes a coarse step, and a fine-end
    handover with RATIO at 32 moved the ring by 0.9 to 1 % for three or four
    bursts in the logic bench. RATIO now resets to 20.

Slow relock after a fast jump
    The dead band stops the coarse loop at a count of FCW + 1, which can
    leave the ring up to 37 MHz fast, and the fine loop then walks at the
    restart gain of 4 codes a burst. The logic bench measured 46 to 63
    bursts to relock after a jump of ten coarse steps. This is not mended.

Model and benches
-----------------

Ring frequency depends on the time-step control
    At tt and codes 50 and 252 a burst ran at 574.7 MHz under the default
    truncation control with a 1 ns ceiling, 580.6 MHz with trtol=1 and
    581.1 MHz with 20 ps steps. The loop locks to its own simulated ring, so
    its accuracy figure stands, but a model fitted to open-loop bursts at
    one setting disagrees with a closed-loop run at another. The model's
    measurements use trtol=1.

Lock offset ignored the flop's aperture
    The model bench first read about +73 ps, because it took the flop's
    sampling instant as its clock pin, whose edge rate differs between
    benches. The aperture is now measured against the flop's own buffered
    clock (about -97 ps at tt), and the model's lock offset agrees with the
    loop bench within 4 to 9 ps.

Counter window taken from REF
    Edge 0 lags REF by about 720 ps and the counter's window follows it, so
    a window referred to REF mispredicted counts. The model measures the
    window's close in the top.

Coarse curve sampled every eighth code
    A DAC bit swap then went unseen by the interpolation, the lock codes
    landed at 773 MHz, and the jitter decks failed. Every coarse code is now
    swept.

Bandwidth fit spoiled by start-up drift
    The step response of the tracking loop is now taken from paired copies
    with the same noise, with and without the step, so the drift cancels.

Jitter estimate
---------------

Kicks on a fixed period
    The ring's period drifts by about 1 % over its first 70 cycles while
    vreg and the hold capacitors settle, so kicks placed on a fixed period
    covered only half a cycle. Each kick now follows the kick-free run's own
    rising edges.

Bias sensitivity measured nothing
    v(xring.vn) read 0 V and a current into it went to a new floating node,
    so every perturbed run matched the reference. The runs now use the
    top-level nodes.

ISF too expensive
    reltol of 1e-5 with a 2 ps step took 7 CPU-minutes. Pairs of kicks of
    both signs at reltol 1e-3 with a 10 ps step agree with the tight run
    within about 10 fs.

Bias noise over its budget
    Noise of the ring's bias diodes, the DAC's output mirror and its opamp
    reaches vn and vp while PRESET is high through the run, and the pole of
    the diode and hold capacitor near 10 MHz lets it through. The first
    estimate gave 35 to 47 ps from this source alone against a budget of
    10 ps, mostly flicker of the quarter-size diodes, for 37 to 49 ps in
    all. The diodes xnd and xnm are now stacks of four W 8, L 0.3 segments
    (the same W/L and settling, 16 times the gate area), the DAC's output
    mirror is lvt at L 1.5, and Cn is 0.65 pF to offset the stacks' gate.
    The estimate is now 23.7 to 28.8 ps.

A single long diode
    A W 8, L 1.2 diode in place of xnd has an 84 mV lower Vgs, because the
    kit's NMOS threshold is lower at long L, so the stage sinks copied 51 uA
    instead of 132 uA. Four L 0.3 segments in series copy 137 uA.

Noise peak from the Miller capacitor
    With the long lvt mirror on g, the DAC's 200 fF Miller capacitor made
    the bias noise peak near 32 MHz. 50 fF removes the peak.

Stale codes for the jitter estimate
    After the DAC changed, the estimate's fixed codes put the ring at
    691 MHz at ff_cold. The codes are now searched at each run.

DAC current noise at the low end of the band
    The estimate ran only at the lock codes of FCW = 24, where it read 24 to
    27 ps. At the codes of FCW = 15 the same bench read 54.2 to 64.7 ps at
    the corners and 76.4 ps at ff, 1.71 V, 105 C, and the model's cold start
    took 59 bursts. The DAC's output carried about 19 pA per root hertz,
    white well past 12.5 MHz: the voltage-mode ladders into a node at 4/7 of
    vreg set the current as the difference of two larger ones, so the
    ladders' and the divider's thermal noise, with the opamp's, came out
    relative to the whole ladder current and then through an 18.6-times
    copy. Frozen over each burst, about 0.2 % of the current at FCW = 15.
    The coarse bank is now an R/2R current ladder from vss whose legs' tops
    a cascode each holds at vreg/3, so every leg carries its share of
    vl/R (about 86 uA) straight into node a or into a dump, and node a's
    current reaches the ring through a 1:2 copy. The fine bank stays a
    voltage ladder into node a, now held at vreg/2, where its span is small.
    Scratch .noise of the output current into the stopped ring, weighted
    as a burst of 37 ns and high-passed at the slowest tracking bandwidth,
    gives 0.067 % at tt (coarse 13, fine 259) and 0.088 % at ff, 1.71 V,
    105 C (coarse 4), against 0.213 and 0.275 % before; M1 and M2, in weak
    inversion at these currents, are now the largest part.

Bursts at N = 16 fast after the new DAC
    The first cut of that DAC met the jitter rows (22.1, 21.6 and 23.0 ps
    at the corners, 26.7 ps at ff, 1.71 V, 105 C, model bench by hand), but
    its bursts at N = 16 ran 0.21, 0.23 and 0.16 % faster than at N = 2
    against 0.1 %. With the output switched off in the sleep, vreg rose by
    a few millivolts, and the DAC's current follows vreg through vl. Its leg
    opamp, with a 2 pF Miller capacitor, took about 150 ns to follow a step
    of vl, where the reference of the DAC before followed in about 40 ns.
    In scratch runs of the model bench's burst deck, a DAC fed from a fixed
    1.5 V read -0.02 % at tt, longer output devices and an output steered
    into a dummy diode in the sleep changed little, a faster leg opamp
    alone still read 0.10 to 0.12 % at ss_hot, and the faster opamp (a
    first stage at 34 uA with 5.3 kohm degeneration, 290 fF, a second stage
    at 42 uA) with the output left on through the sleep read 0.075 % at
    ss_hot. That is the design now; it costs the noise of the faster opamp
    (0.088 against 0.081 % at ff, 1.71 V, 105 C) and the output and the
    ring's bias mirror through the sleep. In the sign-off run of this design
    N = 16 reads 0.014, 0.061 and 0.018 % from N = 2, the jitter estimate
    23.0, 23.2 and 23.2 ps at the corners and 28.6 ps at ff, 1.71 V, 105 C,
    and the power at N = 4 1.304 mW against 0.974 mW before.

Leg opamp dead from a shared node name
    In the first operating point of the current-ladder DAC the leg opamp's
    output node and the ladder's second node were both called n1, so the
    opamp's output was tied to the ladder and vb sat at the rail with the
    legs' tops at 0.60 V instead of 0.50 V. The opamp's nodes are now oa and
    od. The code inverters were also named like the node-a opamp's pair
    (xin1, xin2); ngspice kept both devices without a word, and they are now
    xcn and xcp.

No oscillation at coarse 0 and fine 0
    The model bench's tuning run stopped with a failed measure: at coarse 0
    and fine 0 the fine ladder draws more from node a than the base leg
    gives, M1 turns off and the ring gets no current, where the DAC before
    still gave 2.2 uA. A 308 kohm xhigh-poly floor from vreg into the output
    now gives about 2 uA there, and the base leg was lengthened to keep
    coarse 0 near its former 16.5 uA.

Fine range below the slowest crossing's floor
    With the fine ladder sized to the former fine span in current, dac_ring
    read 78.3 MHz at ss, 1.71 V, -40 C against the plan's 80 to 130 MHz
    (scratch run of signoff sim at ss_hot with temp -40). The fine units are
    now 12 % shorter, for 92.9 MHz there in the sign-off run. The fine step
    per code grew with it (signoff/pending, fine-step).

Block benches at the crossings
------------------------------

Sampler bench fed from win (L4)
    The early/late flop's bench started its ring on win with no phase
    generator in front and read a lock-point offset of +105 ps. It now feeds
    the flop through the phase generator, as in the top, and prints the
    resolve time, capture hold and clear timing only.

Slow sampler bench
    The first rewrite took 11.8 CPU-minutes at tt with 22 runs of 100 ns and
    a full counter. The counter is now reduced to its gates on win and clr,
    and the resolve runs start inside the clear and last 56 ns, for 1.5
    CPU-minutes.

Bisection stalled at 100 fs
    A time copied into an ngspice variable keeps six digits. The bisection
    now moves a shift in ps added by parameter to a fixed 41.8 ns.

KLU lost after reset
    option klu inside .control is dropped by reset. The decks set it on the
    .option line.

Bias over budget at one crossing
    At ss, 1.71 V, 105 C with low passives the bias draws 30.8 uA against its
    30 uA budget, because every branch scales with 1/R. Halving the
    reference branch brings it to 29.97 uA but moves vref, which sets vreg
    and the band, so it is not mended.

Counter arm at 1.2 GHz, slow and cold
    At ss, 1.71 V, -40 C the arm gives no edge in the bench's 1.2 GHz case,
    which the ring cannot reach there (code 127 gives about 700 MHz). The
    437.5 and 600 MHz cases pass at every corner and crossing.

Ripple bench
------------

Ripple phase set at time zero
    Each run then started from a different DC solution and the last edge
    moved erratically (up to 220 ps at tt). Every ripple sine now starts
    from zero after a delay of 20 to 120 ns, so all runs share one DC
    solution and at least 60 ns of ripple lead the start edge.

Default time step
    With a 100 ps ceiling the last edge carried 537 ps of absolute error.
    A separate pacing source holds the step near 17 ps during the run only,
    which agrees within 0.3 ps with a 20 ps ceiling.

Several bursts in one transient
    Switched ripple put a breakpoint every nanosecond (29 s a burst), and
    the clean last edge drifted 130 ps over ten bursts while the periodic
    state settled. The bench runs one burst a phase.

Model, second pass
------------------

Droop estimate at noise level
    The model bench took the droop from the burst after 13 REF periods of
    sleep against the third N = 2 burst, just after a 64-code step. It read
    +442 /s at tt, -911 /s at ss_hot and -5789 /s at ff_cold. The same
    codes at N = 4 and N = 16 before any step then read +92 /s at ss_hot
    but still -5358 /s at ff_cold, because the regulator and bias drift
    after the operating point (below). The N = 16 burst is now judged
    against two N = 4 bursts around it, interpolated to its time, and reads
    -644, -595 and -760 /s at tt, ss_hot and ff_cold (model bench,
    schematic). Cold start at ss_hot stays at 59 bursts with it: the loop
    locks by burst 20, and a single four-burst mean near burst 57 at
    FCW = 15 reads +0.258 %, from the -31 ps lock-point offset and a fine
    step of 0.12 % at 375 MHz. Listed in signoff/pending.

DC sweeps fall back to gmin stepping
    Under the signoff setup 144 of the 145 points of the tuning sweep start
    dynamic gmin stepping, 38 s against 1.6 s for the same deck without it.
    The cause is the kit's start-up file, which sets ngbehavior=hsa: under
    HSPICE compatibility ngspice solves every .dc point from a cold start
    instead of from the point before. A two-transistor deck took 6
    iterations a point with it and 2 without, and setting ngbehavior in the
    control section does not change it. The coarse sweeps of dac_ring and
    of the model's tuning curve are now transient staircases (below).

Simulation time
---------------

Two copies on different time grids
    The next-burst bench ran at reltol 1e-4, and the edges of one ring copy
    shortened the step for the other, so a one-code step read 0.64 MHz at
    tt against 0.44 and 0.45 MHz on uniform 50 ps and 25 ps grids. Both
    copies now share a fixed 50 ps grid at the default reltol. The one-code
    shares still move by 3 to 6 points between 50 ps and 25 ps grids (92.2
    against 97.8 % at ff_cold), while the 64-code shares move by under one.

A when measure keeps seven digits
    At 100 ns and more that is 0.1 ps, and one return step of the
    next-burst bench read exactly zero. The ten periods now come from a
    trig/targ measure, checked against the edge times.

One pacing sine
    The ripple bench's single 8 GHz pacing sine had a quarter of its steps
    rejected and read single phases about 1 ps off a 16 GHz reference.
    Three sines 60 degrees apart keep the step between 15 and 18 ps with
    about 7 % rejected. Pacing at 4 to 7 GHz read single phases 2 to 11 ps
    off, and a fixed grid 11.5 ps off.

Gmin stepping in every run
    Each transient of the ripple bench repeated about 2500 iterations of
    gmin stepping for the same operating point. The bench solves it once
    and passes it on as nodesets. For the model bench's tuning sweep
    neither a higher iteration limit (itl2 400, twice the time) nor rshunt
    of 1e12 avoided it.

XSPICE sets trtol
    ngspice lowers trtol to 1 in any deck with XSPICE devices, so the loop
    runs at 1 whatever its options say. At 2 (set xtrtol) the loop took
    29 % fewer points, but the lock point moved by 14 to 21 ps and the
    worst period error rose by up to half a percent, so it stays at 1.
    Device bypass (option bypass=1) ran the ring at 790 MHz at codes that
    give 603.6 MHz without it.

Ten loop bursts lock only just at ss_hot
    With ten bursts the first judged burst at ss_hot is the last two-code
    step of the walk, 1.25 codes from the mean against a band of two, so
    the loop bench keeps eleven.

Analog drift after the operating point
    At fixed codes the ring's frequency moves by 0.1 to 0.25 % over the
    first microsecond of bursts (+0.23 % over seven bursts of the loop at
    ss_hot, -0.26 % over 0.8 us of the model bench at ff_cold) while the
    regulator and bias settle to the burst load. It is as large as the
    droop and is why the model bench now brackets its N = 16 burst with two
    N = 4 bursts.

Loop logic, second pass
-----------------------

Slow relock after a jump
    Every coarse step of a walk restarted the fine loop at 4 codes a burst,
    so after a jump of ten coarse steps the loop took 46 to 63 bursts to
    relock on the logic bench. Restarting at the acquisition gain of 64
    codes from the second step moved the count out of the dead band again
    and raised the model's cold start at ff_cold from 19 to 33 bursts. The
    second coarse step in a row now restarts the fine loop at 8 codes a
    burst: relock takes 26 to 39 bursts and the model's cold start is
    unchanged (18, 59 and 19 bursts at tt, ss_hot and ff_cold).

A bank that is not monotonic crashed dac_ring
    Each ring transient of the dac_ring deck lasted nine periods of the
    mark before it. With the coarse bits 4 and 6 swapped, code 32 draws
    half the current of code 16, its run ended before the eighth edge, and
    the deck stopped with an invalid stop time instead of reading a step.
    A run now grows by the ratio of the two marks' DAC currents where the
    next one draws less, and the swapped bank reads a largest coarse step
    of 325 to 422 MHz (fault run of the CI run). Monotonic banks run as
    before.

A step straight after the operating point
    A next-burst schedule that took the first code step on the first burst
    read 78 % in the next burst at ss_hot, against 98 % with one burst run
    first, because the first burst after the operating point is not a
    settled reference. The bench keeps one burst ahead of the first step.

Scratch decks without signoff's start-up file
    A deck run outside signoff, without its .spiceinit (ngbehavior=hsa),
    put the ring at 598.9 MHz at codes that give 603.6 MHz under signoff,
    and moved a one-code share by 2.5 points. Hand runs of a bench's deck
    point SPICE_USERINIT_DIR at the spice/ folder of a signoff run.

The drawn ring
--------------

Extracted ring at 0.55 of its schematic
    The first layout carried about 12 fF of wiring on every phase node, of
    which about 5 fF sit in the kit generator's own contact strips and gate
    heads, and ran at 0.55 of the schematic at equal current at ss_hot
    (465 against 850 MHz at 50 uA, 616 against 1097 MHz at 200 uA, in a
    scratch deck). Widening only the switching pairs bought 5 %, because the
    l = 0.3 sources limited the top end. The stage sources, switching pairs,
    bias diodes and replica were doubled and the DAC's output copy tripled;
    dac_ring on the extracted ring now reads 788 MHz at code 127 at ss_hot
    and 701 MHz at the slowest crossing (CI run).

Dummy switches counted twice by the extraction
    Magic gave a dummy with source and drain on the same phase node the
    whole node's diffusion area again, about 1.8 um2 of P and 1.1 um2 of N
    diffusion too much on each node (0.55 against 0.59 of the schematic's
    speed). The dummies are now one-sided, drain on the phase and gate and
    source on the rail, which is also what the real start switch puts on
    yb4 and ya4.

Latch at a tenth of the pair
    With the switching pairs doubled and the latch left alone, both halves
    of the ring fell low together at ss_hot after about 11 ns and the ring
    stopped, on the schematic and on the extracted ring alike. The latch is
    back at a fifth of the pair.

First periods fast after the start
    When the ring starts, its top nodes fall from vreg to their running
    level and the doubled sources' gates give up charge onto vp. vp dipped
    by 10 mV and recovered through the diode over about 15 ns, so period 4
    ran 3.6 % short of the burst mean on ring_start at tt (schematic).
    Doubling Cn and Cp only slowed the recovery. A 20 fF MIM from run to vp
    returns the charge on the start edge: 0.28, 0.33 and 0.56 % on the
    schematic and 0.07, 0.19 and 0.09 % on the extracted ring at tt, ss_hot
    and ff_cold. The sampler's run-driver copy carries an equal capacitor.

Quadrature set by the start switch
    The start switch sits in the loop between stage 4 and stage 1. It adds
    about 67 ps, and stage 1 then takes 213 ps on the slower edge against
    168 to 193 ps for the others, so p2 to p4 and p6 to p0 read about
    101.5 degrees and the other two 78.8 (quadrature bench, schematic of the
    first cut, tt). A matching switch at every stage input would cost a
    quarter of the ring's speed, so the stretch row stays missed.

Frequency search state lost in the start bench
    A vector made with let inside the search loop after a tran lands in the
    transient's plot, and destroying that plot deleted it before the next
    pass. Every loop variable is now defined before the first analysis.

Start bench window too short for a slow ring
    The first pass of the frequency search ran 40 ns at 30 uA and needs 14
    rising edges. The extracted ring at ff_cold ran at 330 MHz there, so the
    measure fell outside the run. The first pass now starts at 60 uA over
    60 ns.

Next-burst step overshoots with the tripled DAC output
    With the DAC's output copy at 18.6x of M1, a fine step reaches the next
    burst at N = 2 with 116 to 123 % of its settled size at tt (nextburst,
    extracted ring, coarse 40), against 98 to 102 % with the old 6.2x copy.
    Scaling the DAC's amplifier threefold with its load made the step slow
    instead (82 to 89 %). The tripled copy and the old amplifier stay, since
    the row asks for at least 90 % and the model takes the measured share.
    At coarse 64 (740 MHz at tt, 832 MHz at ff_cold) a one-code step was
    0.09 MHz and drowned in the reference copy's drift, which read 48 % at
    ff_cold; the bench now runs at coarse 40, near 600 MHz at tt.

Model bench stops tuned to the old ring
    The tuning transients stopped after eight edges at 10 MHz per uA of DAC
    current, but the extracted ring with the tripled DAC gives 5 to 14 MHz
    per uA, so the spans at codes 64, 96 and 127 ran out of time. The stop
    now assumes 3 MHz per uA. The flop's aperture sweep covered +174 to
    -3 ps of replica less clock and missed the turn at -98 ps, because the
    replica path through the ring cell is slower than the old one in the
    sampler; it now runs 30 steps of 15 ps.

Ripple bench found no DC solution at ff_cold
    With the extracted ring every stepping method failed and ngspice's
    transient operating point ran past the bench's 20 minutes. The DC
    solution that the runs take as a nodeset now starts from the code
    search's hold voltages and the ring's stopped state, at reltol 1e-3.

Ripple bench's operating point with the window open
    With REF low, the window's slave latch in the phase generator and the
    counter's enable flop hold either state at DC, and gmin stepping drops
    nodesets. At ff_cold the operating point settled with the window open
    (vreg 10 mV low), and at the codes of FCW = 24 at tt with the latch at
    its balance point (vreg 6 mV low), where the bench read 18.5 ps against
    19.1 ps with the latch closed. The operating-point deck alone now holds
    both latches closed through 100 ohm. The held nodes are named by
    instance (xpgen.s1, xcount.xen.m), so a redesign of either block must
    rename them.

Planted circuit faults that the rows do not catch
    The compensation capacitor returned to vreg or to runb read 0.39 and
    0.85 % on ring_start at tt on the extracted ring, because the start
    error halves every period and the row judges from the fourth. The vn
    preset PMOS with its well on vreg moved next_burst_share by under one
    point: the low-Vt pair rises only from 1.7 to 2.1 kohm. Neither is in
    tests/faults.

Layout
------

Each of these was found by the kit's KLayout deck, Magic's full rules or
netgen while the ring's script was written, and mended in layout/ring.tcl.

Guard rings abutted out of step (licon.2, cells abutting)
    Guard rings of different sizes met with their contacts out of step.
    The rings now sit 0.5 um apart with metal1 bridges between them, which
    also clears diff/tap.3.

Small metal1 pads (met1.6)
    The generator's unused gate contacts were under metal1's minimum area.
    Used pads are widened to 0.37 x 0.23 um, and most devices have their
    gate contact on one side only. At l = 0.3 the kit draws a small pad for
    each finger, so a metal1 bar now joins them.

Solid metal1 ring ties (met1.3)
    Solid ties between guard rings counted as wide metal1 and needed the
    wide spacing. They became 0.3 um bridges.

Notches at wire corners (met3.1, met4.1)
    Wires that met at a corner left notches below the minimum width. Wire
    ends now run on by half a width.

MIM plates near other metal3 (capm.11)
    Cn and Cp sat 0.8 um apart and the vp riser ran close to Cp. The plates
    are now at least 1.34 um apart and the bottom-plate strap keeps 1.7 um.

N-wells that stopped overlapping (nwell.2a, hvi.5)
    Single-sided gate contacts shrank the PMOS cells until their wells no
    longer met. One n-well strip now runs under each column's PMOS devices.

b-side jumpers shorted (LVS)
    Each b-side stage-to-stage jumper ran to the next column's far track and
    overlapped its neighbour, shorting yb1, yb2 and yb3. Both links now run
    from the fourth track to the next column's first.

Two-finger gates half wired (LVS)
    At l = 0.15 with two fingers the kit puts one gate contact at each end
    and ignores a one-sided request, so one finger's gate was left open
    (65 PMOS extracted against 53). Multi-finger devices now get both
    contact rows and a poly strap on the wired side.

Latch ring too tall (difftap.3, licon.1 to 3)
    A single-finger PMOS latch of w 1.68 made its guard ring 0.84 um taller
    and the a and b latch rings came within 0.2 um. The latch is drawn as
    two 0.84 fingers on a shared drain, at the old height.

Settling to the burst load
--------------------------

These come from open-loop bursts of the whole top at fixed codes on the
extracted ring at tt, from scratch runs of the LDO and bias with burst-shaped
loads, and from a loop-gain deck broken at the first stage's input.

Lag-lead network settled over microseconds
    The LDO's 200 kohm and 5.5 pF from the first stage's output to vdd left
    a slow doublet, so vreg rose 6.8 mV with a 1.2 us time constant after
    every change of the average load and the ring ran 0.8 % faster over its
    first 4 us of bursts. The network is gone. A 270 kohm resistor from the
    first stage's output to the mirror's diode node sets a fixed gain, and
    vreg now lies on a load line of about 30 ohm with no slow pole.

An integrating loop holds the average, not the run
    With the lag capacitor cut to 0.45 pF the regulator settled from the
    second burst, but at N = 2 the run window sat 2.9 mV (0.33 %) above
    N = 16, because an integrator holds vreg's average at its target and
    the run at N = 2 sees half a droop more. A fixed-gain first stage,
    whose vreg follows the load line, replaced it.

Smaller lag capacitors and a copied load line
    At 0.1 to 0.2 pF the N = 2 against N = 16 difference crossed zero but
    the phase margin fell to 21 to 42 degrees. A load line made by feeding a
    copy of the pass current into the divider formed a fast second loop
    that bypassed the output capacitor (33 degrees at full load, about 0 in
    the first try). A 1:25 pass mirror with a 50 kohm lag resistor dropped
    the crossover to 3.5 to 7 MHz and opened an 8.4 mV gap between N values.

First-stage resistor chosen by sweep
    200 kohm left a 0.72 mV gap between N = 2 and N = 16, 400 kohm gave
    49 degrees at full load and 600 kohm 33 degrees. At 300 kohm the
    ripple bench's operating point failed at ff_cold (gmin, source stepping
    and the transient operating point), so the resistor is 270 kohm, with
    66 degrees at full load at tt, 62 at ss_hot and 69 at ff_cold.

A nodeset did not stop gmin stepping
    A .nodeset in the LDO let the LDO alone converge by Newton iteration,
    but dac_ring's DC sweep still stepped gmin at every point, and at two
    codes fell back to a transient operating point. Under ngspice's HSPICE
    compatibility, which signoff's start-up file sets, .dc runs the whole
    operating-point ladder at every sweep point, and the extracted ring
    alone forces gmin stepping with vreg from a source. The nodeset was
    removed; the cost stays in the CPU table.

Coarse sweeps as transient staircases
    dac_ring's 128 coarse codes took 92 to 113 s of a 170 s run at tt as a
    .dc sweep, 600 iterations a point. A transient in which pulse sources
    count the code up every 200 ns, with the ring stopped, reads every code
    within 1.2e-4 of the .dc values and every step within 18 nA at a 5 ns
    largest step, in 42 s. At a 20 ns step the codes read 2e-3 off and a
    step 190 nA off, and at 100 ns a code the DAC had not settled (a 0.1 %
    tail after each step lasts about a microsecond). The .dc values
    themselves move by 2e-4 from one cold start to another at the default
    reltol. In dac_ring on the extracted ring (signoff sim at tt with its
    20 mismatch samples, against the CI run of the .dc deck)
    coarse_step_min read 0.8524 against 0.8536 MHz at tt, and the mismatch
    row 0.3807 against 0.3822 MHz. The 1.2e-4 and 18 nA come from scratch
    copies of the tt deck.

One transient for dac_ring's ring runs
    After the staircase, a dac_ring run at tt on the extracted ring takes
    about 46 s on a quiet machine (signoff sim, instrumented scratch copy): 23 s of staircase, about 3 s for the coarse 0 run, 1.5 to
    1.8 s for each other ring run and 0.5 to 0.7 s for each of its 13
    operating points. Taking all ring runs from one transient with a 20 ns
    largest step ran the marks up to 3 % off, because ngspice sets the
    largest step once for a whole transient. Even one stop and resume in a
    run restarts the step control and moved coarse_step_min from 0.852 to
    as much as 0.899 MHz, and four 3 us settles for the fine ends cost more
    than their operating points, because the DAC current was still 1.6e-4
    off after 3 us. The deck keeps one transient for each ring run.

Settling row at ff_cold is the simulator's scatter
    The model bench's seven bursts at the FCW = 15 codes at ff_cold (CI
    run, extracted ring) read
    376.30, 376.14, 376.38, 376.11, 376.18, 376.20 and 376.18 MHz, 0.052 %
    against the 0.05 % row. A copy that probes vn, vp and vreg gives the
    same frequencies (scratch copy of that deck) and starts every burst
    with those nodes within 8 uV,
    drifting smoothly, so nothing analog alternates. With a 20 ps largest
    step the same bursts read 376.88 to 376.93 MHz and settle to 0.0032 %,
    and with reltol 1e-4 to 0.0052 %, at 2.6 and 2.2 times the CPU. The
    bench keeps the loop's step control, so the row stays open. With the
    DAC's reference divider at l 30 units (not kept, see "DAC reference
    behind vreg at N = 2") the row read 0.029 % at ff_cold in the
    clean-clone CI run of c64623d, so the divider's recovery between
    bursts may take part in this miss as well.

DAC reference behind vreg at N = 2
    The model bench read N = 16 against N = 2 as 0.137 % at tt and took
    the change over the first long sleep as the hold capacitors' droop, so
    its figure net of droop was zero by construction. Bursts at N = 4, 8
    and 16 at the same codes read alike (622.70, 622.72 and 622.78 MHz), all
    about 0.1 % above N = 2 (622.06 MHz), because every preset refreshes the
    hold capacitors before the start, and PRESET never falls at N = 2 or 3.
    vreg sags about 13 mV in a burst and recovers over the next 40 ns, and
    the DAC's reference divider (4/7 of vreg, fourteen units of l 60 with
    200 fF) followed it with about 15 ns, so at N = 2 every burst began with
    the reference about 1 mV low. Units of l 30 settle it within a few ns
    for 7 uA more from vreg and brought the figure to 0.033, 0.075 and
    0.020 % at tt, ss_hot and ff_cold, but in the clean-clone CI run of
    c64623d the compare bench's transistors ran 0.139 % off 575 MHz before
    the step at ff_cold, against its 0.1 %, and the ripple row rose from
    about 20 ps to 33 to 36 ps. The divider is back at l 60 and the figure
    stays open (signoff/pending, settling-n). A bench with a burst at N = 4
    between N = 2 and N = 16 separates the step at every N of 4 or more
    from a droop that grows with the sleep, but its model change was run at
    tt alone and did not land.

Looser tolerances for a burst
    In a scratch copy of the CI run's model bench deck at tt (extracted
    ring), cut to its first open-loop burst at the FCW = 15 codes, ten
    periods read 376.007 MHz at the project's settings. An iteration limit of 20 or 40 instead of 10 changed nothing,
    because every rejected point is rejected on truncation error. reltol
    2e-3 took 28 % fewer points and read 375.751 MHz, 17 ps on the burst's
    last edge. chgtol 1e-13 took 57 % fewer points and ran the ring 3.3 %
    fast. abstol 1e-11 with vntol 1e-5 saved nothing. None was taken.

Nodesets from one operating point
    A scratch copy of dac_ring's coarse sweep at tt with a .nodeset on every
    node from the operating point at code 0 needed gmin stepping at 3 of the
    first 21 points (27 s down to 10.5 s) and read the same currents within
    4 ppm, but the whole 128-point sweep only went from 129 to 117 s,
    because points far from code 0 still step gmin. It was not taken.

Aperture from twelve events
    The model and compare benches each spend 70 to 75 s a corner on the
    flop's aperture deck, 30 events of 6 ns at a 10 ps largest step. A
    first run of every third clock delay and a second run of the two
    delays between the pair where the decision turns took 58 % fewer
    points (signoff sim of the model bench at tt, extracted ring), but read
    -88.9 ps against -97.3 ps from the 30-event run. The gap between the
    replica's edge and the clock at one delay moves by 0.6 to 0.8 ps with
    each event before it in a run (at the 22nd delay step, -113.8 ps as
    the run's 22nd event and -125.3 ps as its 8th), so events from two
    runs do not lie on one grid, and the turn fell between an early point
    of the first run and a late one of the second. It was not taken; the
    30-event run stays.

Newton iterations are not the tolerance's
    In a scratch copy of the model bench's first open-loop burst at the
    FCW = 15 codes at tt (extracted ring, ngspice's own counts), reltol
    2e-3 with trtol halved to 0.5, which keeps the truncation control of
    reltol 1e-3 and trtol 1, took 16300 transient iterations against
    16525 and 4149 points against 4119, and read the burst 0.014 %
    slower. The four iterations a point come from the circuit, not from
    the convergence tolerance.

Tuning runs chained through the wrong plot
    The first draft of the chained stops kept the last run's period and
    current as vectors, but each tran makes its own plot current, so the
    next run's stop could not read them and the tuning deck failed at the
    second mark (signoff sim of the model and compare benches at tt). The
    two values now pass between runs as control-language variables.

Fourth attempt at the CPU budget
    The compare bench now searches with four open-loop bursts instead of
    five: two at the model's codes and two 32 fine codes away. In the CI
    run of the five-burst search the third burst at the codes was within
    0.009, 0.002 and 0.022 % of the second at tt, ss_hot and ff_cold
    (extracted ring), so the first burst's shortfall stands for
    the regulator's settling. Its transistor run stops once the last judged
    burst's window has closed, a burst earlier than before. The tuning
    curve's ring runs stop after ten periods of the run before (identical
    spans at all three corners), and the DAC staircases take a 10 ns
    largest step. CI's transient Newton iterations fell by 7.3 %, but the
    clean-clone run under taskset -c 0,1 took 261.2 CPU-minutes and
    135.5 minutes against 248.0 and 128.0 before, because the speed of a
    run moves by up to 20 % with what else runs (the unchanged loop bench
    took 35.5 CPU-minutes there against 42.8 in the run before). A second
    copy of the counter on the same ring output raised the transient load
    time of one open-loop burst at tt from 77 to 112 s with the same
    points and iterations (scratch run, extracted ring): the counter costs
    about 45 % of every burst of the whole top, and 78 of its 355 MOSFETs
    decode the static last-count inputs l0 to l5 and never switch in a
    burst. The budget stays open; a leaner counter is the next lever.

Lock point over the band
------------------------

Replica halves switched 110 ps apart
    repb followed repa through an inverter, so the replica stage's first
    half switched about 110 ps before its second, while the start switches
    move stage 1's two inputs within about 10 ps. The replica then slowed
    by a share of the stage delay (183 against 161 ps a stage at 600 MHz,
    259 against 213 ps at 384 MHz), which put the lock point 23 to 46 ps
    late at the FCW = 15 codes and within 10 ps at FCW = 24. One
    pre-driver now feeds both halves through an inverter and an always-on
    transmission gate, as the phase generator drives run and runb.

Halves matched but the edge early
    With both halves switched together and no trim, the offset was -14 ps
    at 600 MHz and -10 ps at 382 MHz at tt, the slope gone but rina still
    14 ps ahead of rinb. Matching the inputs to stage 1's within 1 ps then
    read a flat -34 ps, because the flop samples about 80 ps after its
    clock pin and the old run-load copy had covered that gap. A slower
    pre-driver and a 1.1 um gate put the replica's edge back on the
    sampling instant.

Model and loop benches
----------------------

Too few points on the ring curve
    The tuning curve had no point between coarse 0, fine 0 (33 MHz at tt)
    and coarse 32 (556 MHz), so the FCW = 15 lock codes ran at 389 MHz
    instead of 375. Transients at coarse 0 and 16 were added.

Coarse 0, fine 0 transient too short
    The ring runs near 33 MHz there, and the transient stopped at 150 ns
    before its eighth edge. That point now runs up to 600 ns with an 80 ps
    largest step.

Summed DAC current below zero
    Adding the coarse sweep at fine 256 to the fine sweep's change at
    coarse 64 gives -2.6 uA at coarse 0, fine 0, where the DAC gives 2.2 uA.
    The model holds any lower sum at the measured point instead of
    extrapolating the ring curve below it.

Aperture at the FCW = 15 codes
    At ss_hot the flop never changed its decision over the aperture deck's
    clock sweep at the FCW = 15 codes, because the replica's edge fell
    outside it. The aperture is measured at the FCW = 24 codes and used at
    both ends (-98.1 against -95.0 ps at tt).

Regulator fit at its bound
    With the lag-lead LDO the FCW = 24 bursts at ss_hot showed a first-burst
    jump and then a steady rise, which one exponential cannot fit, and the
    fit sat at its 10 ns lower bound.

Loop bench ran one burst too many
    The stop was (bursts x N + 3) REF periods after the last write, and the
    first start comes 1.5 periods after it, so the run held 12 bursts and
    judged 9 to 12. It now stops (bursts - 1) x N + 3 periods after the last
    write, which saves about 8 % of the loop's CPU.

Cheaper preset search moved the loop
    Extrapolating the coarse bracket halved the search's time, but its
    shorter probe moved the hold voltages that become the loop's .ic by
    about 1 mV, vreg's DC solution by 5.7 mV, and the judged lock point by
    78 ps. It was reverted.

Time-step levers that moved the lock point
    A raised-cosine REF with no breakpoints cost 5 % more iterations and
    moved a lock point 5.5 ps. A 4 ns step ceiling during the sleep saved
    3.4 % of iterations but moved burst 2's lock point 6.5 ps, because the
    regulator's recovery between bursts needs the 1 ns ceiling. Nodesets
    for the loop's operating point, device bypass and looser abstol and
    vntol saved nothing. Only saving the written vectors was kept.

Lock report
-----------

Strict alternation locked late
    Four bursts with the early/late bit alternating each time, at a fine
    step of a code or less, gave a worst of 61 bursts in the model from
    cold start, and locked never rose in 16 of 450 runs at tt. At the lock
    point the bit is close to random, so four alternating bits can take
    tens of bursts. The rule now allows two steps the same way but never
    three.

Walk case drifted faster than tracking
    A first logic-bench case drifted the ring a code a burst from 4 or 8
    codes slow. The loop caught up, halved its gain, fell behind, and
    rightly reported lock at -0.34 %. The case now starts 30 codes fast
    with no drift and checks that locked stays low through the walk.

Handover burst counted toward lock
    A first draft let a fine-end handover burst count toward the four. It
    now restarts the count before locked is updated.

Loss of lock
------------

The runs in this section are the model alone on the parameter files in
tests/cases, which the model bench of the last CI run wrote from the
extracted ring. Each step case locks from cold start for 60 bursts and then
runs the ring 0.4 % or 1 % faster or slower for 60 bursts, over FCW 15 and
24, N 2 to 16 and three seeds. A mean is off when a four-burst mean is more
than 0.25 % from FCW x 25 MHz while locked is high as its last burst runs,
and the limit is 8. False unlocks are counted over 10 000 locked bursts at
N = 4 for each FCW and seed.

A gain that only halves
    The landed rule never raised the gain once it tracked, and locked fell
    only on a count outside the dead band. A 1 % step left 79, 80 and 80
    off means under locked at tt, ss_hot and ff_cold, and the loop had not
    relocked 80 bursts later.

Judging the run's movement after its last step
    Locked first fell when a step took the run's movement to 8 codes. With
    the gain doubling after two steps the same way that is the step decided
    at 4 codes, which noise reaches at FCW = 24: 25, 38 and 12 falls in
    30 000 locked bursts at tt, ss_hot and ff_cold (3, 3 and 1 with
    doubling after three steps). Locked now falls on a step that continues
    a run which has already moved 8 codes, and no run in noise reached that.

One threshold for the whole band
    Judged before the step at 8 codes everywhere, a 1 % step at FCW = 15
    (about 6 codes) never dropped lock, and the correction plus the
    four-burst mean left 9 to 11 off means. A code there moves the last
    edge about three times as far as at FCW = 24, so FCW 15 and 16 use
    4 codes (7 to 8 off means). At FCW 17 and 19, 4 codes gave 1 to 3
    falls in 30 000 bursts at tt and ss_hot, and more from FCW 20 up, so
    from 17 on the threshold is 8 codes.

Doubling after one step
    With the gain doubling on every second step the same way, noise kept it
    above a code for long spells: relock took up to 52, 47 and 42 bursts at
    tt, ss_hot and ff_cold against 30.

Doubling after two steps at every gain
    After a reversal from 4 codes the loop stepped 2, 2 and then 4 codes
    again, and the gain stayed between 2 and 4 codes for 20 bursts: relock
    took 34 bursts at ss_hot (FCW = 24, N = 9, +1 %). A step of 2 codes or
    more now needs three steps the same way before it doubles, and relock
    then took at most 27 bursts.

Doubling before lock
    With doubling also in acquisition, the gain climbed back after the band
    search, and the locked output from cold start first rose at burst 31,
    35 and 29 at tt, ss_hot and ff_cold against the landed 24, 24 and 26.
    Doubling now needs locked high, and the landed figures came back.

Doubling after two steps at the low end
    The bandwidth row, now measured through the logic, read up to 0.096 of
    REF/N at FCW = 15 (tt, N = 6) against 0.1, and 0.086 to 0.089 at FCW 16
    to 18, because a code there is large against the noise and a run of
    three small steps is already a code crossing. From FCW 15 to 18 a run
    must hold three steps before the step doubles, which gave at most
    0.055 at FCW = 15. The cost is at FCW 17 to 20, which no row judges:
    9 to 10 off means after a 1 % step (signoff/pending, lock-midband).

Logic through the flow
----------------------

early two gates deep
    With kapwake_select kept as its own module through its keep_hierarchy
    attribute, ABC still mapped the module whole, and its speed script merged
    early's multiplexer with the count's: each state bit took early through
    mux2i_4 or nand3b_1 and then o221ai_1, and a buffer. ABC's area script
    made it five levels. flow/early_mux.tcl now maps the multiplexer that
    early selects to one sky130_fd_sc_hd__mux2_1 a bit before ABC runs, and
    early reaches the state flops with 1.05 ns of setup slack at the slow
    corner.

Slow corner taken hot
    A first flow timed its slow corner with ss_100C_1v60 and read +0.32 ns of
    setup slack. At 1.60 V the cells are slower cold than hot, and
    ss_n40C_1v60 timed the same layout at -0.095 ns. The flow now repairs
    and is judged at ss_n40C_1v60.

Power bench
-----------

The logic as kit cells is four times the plan's size
    The plan of the power bench counted about 4 400 MOSFETs for the logic as
    kit cells. ORFS synthesis gives 2 208 cells and 19 625 MOSFETs, 24 times
    the analog top. With every MOSFET carrying all the model bins of its
    device, as the kit's subcircuits do, ngspice needed 13 GB to set the
    logic up and was once killed for memory. The bench now points the cells
    at copies of the two device subcircuits that keep only the five bins
    the cells' sizes select (supply::lean_cells, with an ngspice test of
    equal charge against the kit's cells): 1.5 GB. Each of the 95 cell
    types of the logic, driven alone by square waves, gave the same outputs
    with the lean and the kit's subcircuits (scratch run at tt).

Cells of the kept module without supply
    The first logic run took 22 minutes and its locked output never rose,
    although with the same inputs the RTL, the synthesised netlist and its
    conversion to SPICE read back as Verilog all lock in Icarus at the REF
    falling edge of 740 ns (kit cells' Verilog models). In the transistor run every node of the
    kapwake_select module sat at 0 V. That module keeps its hierarchy
    (flow/config.mk) and has 316 pins with the supplies last; run alone,
    its cells drew no current while the supply pins came after the 99th
    pin, and drew it with the supplies among the first 99 (scratch runs of
    ngspice 45). A test subcircuit of 316 pins and two resistors did not
    show this, so the cause in ngspice is not known. The bench now flattens
    the synthesised netlist with Yosys before the conversion and refuses
    more than one module; the logic then locked at 740 ns.

Supply current ringing under the trapezoidal rule
    In the same runs the idle logic's supply current swung by about 0.9 mA
    from one time point to the next, the trapezoidal rule's ringing on the
    rail's capacitance, which kept the steps at about 3 ns while nothing
    switched. The trapezoidal average of such a current is right over the
    points, but the window's ends would sample the swing. The logic run now
    integrates with Gear and a largest step of 4 ns, a tenth of a REF
    period: 1 512 s of analysis against 1 052 s with the trapezoidal rule
    (scratch runs at tt; the latter before the flattening).

Test inputs of the datasheet dropped by .gitignore
    The made-up power logs in tests/cases/power are named command.log, and
    the project's .gitignore drops every *.log, so a commit left them out
    and CI's datasheet tests failed on a clean clone after 37 s. The
    inputs were written again and .gitignore keeps logs under tests/cases.

Datasheet looked for the power runs in the wrong folder
    make datasheet read power-tt-24-N/command.log, but signoff sim writes
    a bench's log under spec/power/tt in its output folder, so the first
    real runs at N = 2 and 16 were not found. doc/datasheet.py and the
    Makefile now read power-tt-24-N/spec/power/tt/command.log.

make power failed at N = 2
    signoff sim judges the power row at whatever N the bench ran, and at
    N = 2 the bench read 1.511 mW against the 1.5 mW that the
    specification sets at N = 4, so make power, and make datasheet after
    it, stopped on a finished run. make power now exits 0 at any N or FCW
    but N = 4 and FCW = 24 when the bench printed its figures, and says
    why.

A met row left on the pending list
    With the bias's half-size LDO output the settling row read 0.019 to
    0.027 % in the clean-clone CI run of c45e966, and signoff failed the
    run because nothing failed under the pending row that still listed it.
    The row left the pending list and its out_of_reach entry, and the next
    run (e64ba49) passed.

Release refused the settling row
    signoff run --release on 0c11b3d refused settling_model, open without
    records of its attempts. The three attempts are now records in
    doc/attempts, named as out of reach in signoff/kapwake.toml; the
    release was not run again after that change.

