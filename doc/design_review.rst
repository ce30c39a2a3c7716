Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and worked concrete cases through it. A second review of the
plan later added the cases S1 to S4, and the review of the first closed loop
and of the plan for the remaining parts added L1 to L6 and P1 to P6, and
the review of the drawn ring added D1 to D9. The review of the settled loop
added E1 to E5, and the reviews of their fixes F1 to F5 and G1 to G4.
The jitter estimate at both ends of the band added K1, and the review of
the datasheet K2. The
table keeps every failing case, how
the design answers it, and the test or run that shows the answer. Where that
test belongs to a part that is not built yet, the row says so, and the part
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - At ss_hot the ripple trough is 1.68 V. An LDO that dropped out at
       210 mV put its pass device in triode in every trough, let about 6 mV
       through to vreg and moved the last edge by over 200 ps.
     - The LDO regulates down to 1.68 V at full load with its pass device in
       saturation (W 500, L 0.18, 163 mV across it against 114 mV of
       saturation voltage at ss_hot) and keeps at least 33 dB at 10 MHz with
       600 pF of MIM on vreg.
     - The LDO bench (benches/ldo.sp) at a static 1.68 V and full load, and
       the ripple row at ss_hot. The LDO now keeps 116 pF of MIM over 480 pF
       of MOS gate (L5).
   * - R2
     - serious
     - Bias, DAC and start path on vdd, with 20 to 30 dB of rejection, moved
       the last edge 33 to 105 ps, and the output buffer added 12 ps.
     - The DAC, phase generator and REF buffer run from vreg. The bias
       filters the LDO reference at 40 kHz and holds its mirror gates to vdd
       with 1.8 pF.
     - The ripple bench at every corner. It prints each path's share with
       make ripple (outside CI, for its cost): 4.2 ps through the ring,
       7.0 ps through the references and 11.6 ps through the output buffer
       at tt.
   * - R3
     - serious
     - A ripple counter's decode of FCW - 1 went true while the ring was
       still high, clocked the early/late flop 1.5 ns early and cut the last
       output pulse to a runt.
     - The arm and the output gate are retimed on the ring's falling edges.
       Ripple and decode settle within half a ring period.
     - The counter bench (benches/counter.sp) at FCW = 17 and 24, and the
       loop bench's fewest whole output cycles in a locked burst
       (loop.min_cycles).
   * - R4
     - serious
     - The flop's clock path held the arm gate and edge 0 lagged the start
       edge by up to one stage. With 150 ps unmatched the loop locked 0.38 %
       high.
     - The stop edge reaches the flop's D pin through replicas of the start
       switch, one ring stage on the same bias and the arm gate.
     - The loop bench prints loop.lock_offset_ps beside
       loop.freq_error_pct at every corner (-21, -38 and +16 ps at tt,
       ss_hot and ff_cold). The replica path also copies the phase
       generator's two run drivers, which start the ring 89 to 134 ps after
       win.
   * - R5
     - serious
     - A fine code at 511 recentred at mid-scale sent the next burst 4.5 %
       low and needed about 70 bursts to recover.
     - At a fine end the coarse code moves one step and the fine code moves
       back by the coarse-to-fine ratio (now 20, the DAC's designed
       ratio), and acquisition restarts at g = 4.
     - The logic unit test (tb/kapwake_logic_tb.sv) and the logic bench's
       fine_end case drive the fine code to each end, and the model's drift
       run (tests/model_test.py) holds the worst 4-burst mean within 0.1 to
       0.21 % through the handover.
   * - R6
     - serious
     - At N = 2 the logic could not end a clear raised at 100 ns before the
       next start at 120 ns, and the counter missed edges 1 to 12.
     - The phase generator clears the counter, arm and flop while arm is
       high, REF is low and the window is closed, so the clear ends at the
       start edge.
     - The logic unit test and the logic bench at N = 2, the phase
       generator bench (benches/phasegen.sp), the model's cold start at
       N = 2, and the transistor loop at N = 2 at tt (README).
   * - R7
     - serious
     - In tracking at one code a step moved edge FCW 9 to 21 ps, a loop
       bandwidth of 0.15 of the update rate.
     - The fine accumulator has three fraction bits and tracks at g = 1/8.
     - The logic unit test checks the gain down to 1/8, and the model bench
       prints model.bandwidth_ratio at every corner (row bandwidth).
   * - R8
     - moderate
     - Any write of FCW or N restarted acquisition at g = 64, and a flipped
       decision made model and transistors differ by 35 % of a step.
     - Only an accepted write that changes FCW disturbs the loop. A new N
       waits for the end of a burst.
     - The logic unit test and the logic bench's write cases (same value,
       one count, large, refused, unmapped, during a burst), and the compare
       bench.
   * - R9
     - moderate
     - At N = 4 eight bursts saw only five ripple phases, and at N = 5, 10
       or 15 every burst saw the same phase.
     - The ripple bench keeps N = 4, steps the ripple phase over eight
       values and fits a sine.
     - The ripple bench (eight phases of the ripple at the start edge, one
       burst each) and its fit test (tests/ripple_test.tcl).
   * - R10
     - moderate
     - A transient sweep of 128 codes with 20 mismatch samples put the run
       over its CPU budget.
     - The DAC is swept with operating points and mapped to frequency
       through nine ring transients.
     - The dac_ring bench's CPU time in the logs of the CI run: 46 to 86 s
       a corner and 64 s a mismatch sample on average, 26.9 CPU-minutes in
       all, still over the 0.6 minutes a sample that the budget gives,
       because every operating point of the sweep needs gmin stepping with
       the LDO and bias in the deck.
   * - S1
     - serious
     - At FCW = 17 and ss_hot a ring left at 435 MHz gives half a period of
       1.15 ns, shorter than the 1.17 ns decode, so edge 17 never clocks the
       flop, the flop reads late and the fine code steps the wrong way.
     - The logic treats any count above FCW as early and any count below as
       late, whatever the flop reads. Ripple, decode and retiming setup are
       held to half a period at (FCW + 0.5) x REF, 1.14 ns at FCW = 17.
     - The logic unit test for counts above and below FCW, and the counter
       bench's decode margin at FCW = 17 and ss_hot.
   * - S2
     - serious
     - A write of FCW lands on a REF falling edge inside the run, changes the
       decode mid-burst and starts a band search while the ring runs.
     - FCW, N and manual codes enter their working registers only at the
       end of a burst.
     - The logic unit test and the logic bench's manual and write-during-a-
       burst cases.
   * - S3
     - serious
     - The setup-slack figure had no arrival time for the count and
       early/late bit, so a 12 ns path from the sampler to the code registers
       showed 20 ns of slack and passed.
     - The flow's constraints take the early/late bit as arriving 12 ns and
       the count 3 ns after the REF edge that closes the window, both
       captured 16 ns after it at 40 % REF duty (flow/kapwake_logic.sdc).
     - flow.setup_slack_ns: 0.395 ns at the slow corner in the CI run, with
       early at 1.05 ns and the count at 4.54 ns (hand run of make flow).
   * - S4
     - serious
     - run came from the sequencer on REF falling edges, so about half of the
       burst fell outside it.
     - run comes from the phase generator's window through a level shifter
       and driver matched to the clk_out path.
     - The loop bench prints loop.run_margin_ps, the smallest time by which
       the output cycles of a locked burst lie inside run.
   * - L1
     - serious
     - PRESET rose 20 ns before the start edge and a fine step reached the
       ring over two bursts (55 % and 42 % at tt), so ss_hot still walked
       after 18 bursts and N = 2 never locked.
     - PRESET rises a preset cycle and a half ahead of the start edge (the
       sequencer). The vn preset switch is an lvt pair with its PMOS well on
       vn (it was about 40 kohm), the fine ladder has units of R instead of
       8R, the bias diodes are a quarter of a stage, and Cn and Cp are
       0.65 and 0.8 pF.
     - The project row next_burst_share (benches/nextburst.sp, N = 2, 60 %
       REF duty, steps of 1 and 64 codes both ways) at every corner, the
       loop at N = 2 at tt, and lock_corners.
   * - L2
     - serious
     - The band moved with the passives and temperature: code 0 above
       375 MHz at two crossings and a fine range of 57 MHz at another.
     - Node a at 4/7 of vreg, the fine ladder's extra section held at vreg,
       and a fine ladder of 10R in all (20 fine codes a coarse step).
     - The crossing rows of dac_ring (slowest: ss_hot at -40 C; fastest:
       ff_cold at 1.71 V and 105 C). The passives-against-transistors
       crossings are run by hand (make crossings, doc/crossings.rst),
       because signoff's at sets supply and temperature only.
   * - L3
     - moderate
     - The loop bench's preset search measured nine edges in a fixed 32 ns
       window, which code 0 cannot fill at slow and cold.
     - The window follows the frequency that the search expects, a fifth of
       code 40's at the low end.
     - The loop bench at FCW = 15 at ss, 1.71 V, -40 C, recorded in the
       README.
   * - L4
     - moderate
     - The early/late flop's bench started its ring on win with no phase
       generator and read a lock-point offset (+105 ps) that stood for
       nothing.
     - The bench feeds the flop through the phase generator as in the top
       and prints only the flop's own timing. loop.lock_offset_ps stays the
       lock-point figure.
     - benches/sampler.sp at the corners and crossings (doc/crossings.rst).
   * - L5
     - moderate
     - 600 pF of MIM on vreg took 0.3 mm2.
     - 116 pF of MIM stacked over 480 pF of thin-oxide NMOS gate.
     - The README's area per block (VREG decoupling 0.058 mm2), with the
       ripple row and the LDO bench's droop and rejection still met.
   * - L6
     - moderate
     - The loop took 12 to 14 CPU-minutes a corner over 18 bursts.
     - The loop starts warm through the registers with an 8-code error and
       runs 11 bursts. Ten would do at tt and ff_cold, but at ss_hot the
       first judged burst is then the last step of the walk.
     - The README's CPU table from the signoff logs: 7.7 to 9.6 CPU-minutes
       a corner in the CI run.
   * - P1
     - serious
     - The flop's replica stage sits in sampler.sp, so an extracted ring
       would slow while its replica does not.
     - The replica's start switches, stage and p0 buffer move into the ring
       cell and are drawn as a fifth column beside stage 4 with the same
       wiring; the sampler keeps the run-driver copy and the counter's gates.
     - The model bench's open-loop bursts on the extracted ring read +0.8,
       +1.8 and -6.1 ps of lock offset at tt, ss_hot and ff_cold. The loop
       bench reads -67.0, -44.6 and -2.4 ps, because the loop follows the
       regulator and bias drift after the operating point a code every two
       bursts behind; listed in signoff/pending as lock-offset-loop.
   * - P2
     - serious
     - 700 MHz at code 127 keeps 600 MHz only if the drawn ring keeps 0.86
       of its schematic speed.
     - The schematic aims at 800 MHz at code 127 at the slowest crossing and
       a fine range of 80 to 130 MHz.
     - The drawn ring ran at 0.55 of its schematic and was re-centred on
       its measured gain: on the extracted ring code 127 gives 701 MHz at
       the slowest crossing and code 0 317 MHz at the fastest (dac_ring).
       The fine range, 143 to 244 MHz at the corners, stays above the
       plan's 130; listed in signoff/pending as band-margin.
   * - P3
     - serious
     - At 40 % REF duty the early/late bit arrives 4 ns before the capture,
       and the first cut's update path took 5 to 7 ns.
     - Every candidate next state is computed from registered state, and
       the count and early bit select among them in kapwake_select, kept as
       its own level so that synthesis does not fold early into the
       candidates. Kept whole, the module still went to ABC in one piece,
       which merged early's multiplexer with the count's, so the flow maps
       early's multiplexer to one kit mux2 cell a bit before ABC runs.
     - flow.setup_slack_ns: 0.395 ns in the CI run. early drives only the
       select pins of 62 mux2_1 cells, each into a state flop, and reaches
       them with 1.05 ns of setup slack at the slow corner (hand run of
       make flow, 6_final.odb). The run counters of E1 added candidate
       state, not levels.
   * - P4
     - serious
     - The only block bench with a lock-point offset read +105 ps where the
       loop read -21 ps, so a model fed from it locks 0.26 % low.
     - The model bench measures the offset with an open-loop burst of the
       real start path at fixed codes, against the flop's own buffered clock.
     - The model bench's offset beside loop.lock_offset_ps at every corner
       (README).
   * - P5
     - serious
     - The CPU table summed to 149 minutes but measured costs put the run at
       195 to 230.
     - The table is rebuilt from the signoff logs, and the compare run
       starts locked at FCW = 23. The ripple bench paces its time step with
       three sines and solves its operating point once, the next-burst
       bench runs on a fixed 50 ps grid, and the planted DAC fault is
       caught by dac_ring instead of the model bench.
     - The README's CPU table: 112.7 CPU-minutes in the CI run, against
       150. The model bench (7 to 8 a corner) and the loop (7.7 to 9.6)
       stay over their own lines of the budget.
   * - P6
     - moderate
     - Twice a fitted sine's amplitude reads about 20 % low on a response
       clipped in the ripple's trough.
     - ripple.edge_pp_ps is the larger of the measured peak-to-peak and
       twice the fitted amplitude.
     - tests/ripple_test.tcl, with a response clipped in its trough.
   * - D1
     - serious
     - At fixed codes the extracted ring ran 0.8 % faster over its first
       4 us of bursts, because vreg rose 6.8 mV with the 1.2 us time
       constant of the LDO's lag-lead network, so the loop bench judged
       bursts that were still walking (0.198 % and -67 ps at tt) and the
       logic's locked output never rose in its 11 bursts.
     - The lag-lead network is gone. A 270 kohm resistor from the first
       stage's output to its mirror's diode node sets a fixed gain, so vreg
       sits on a load line of about 30 ohm and settles within a burst at
       every N (66, 62 and 69 degrees of phase margin at full load at tt,
       ss_hot and ff_cold). The model bench fits the regulator's settling
       and the model carries it into cold start and the logic bench. The
       loop bench prints the burst at which locked rose.
     - Project rows settling_model and lock_offset_loop. In the CI run the
       loop reads 0.037, 0.021 and 0.032 % and -2.9, -11.0 and -6.6 ps at
       tt, ss_hot and ff_cold, with locked up at burst 7, 7 and 8. The
       model bench's settling reads 0.040, 0.016 and 0.052 %. The miss at
       ff_cold is the simulator's scatter at the FCW = 15 codes: vn, vp and
       vreg start every burst within 8 uV, and a 20 ps largest step
       settles the same bursts to 0.0032 % (scratch copies of the CI run's
       ff_cold deck, extracted top). Listed in signoff/pending after
       three attempts, with the N = 2 against N = 16 figure (settling-n).
       That figure (0.137 % at tt) is not droop: bursts at N = 4, 8 and 16
       read alike, and at N = 2 the DAC's reference divider is still
       recovering from the last burst. A faster divider brought it to
       0.033 to 0.075 % but failed the compare bench at ff_cold in the
       clean-clone CI run of c64623d, so settling-n stays open with five
       recorded attempts.
   * - D2
     - serious
     - The settled loop at FCW = 15 locked 72 ps late at tt while FCW = 24
       held within 8 ps.
     - The replica stage's two inputs switched 110 ps apart, so its first
       half's crossing current slowed its second half by a share of the
       stage delay. One pre-driver now drives both halves through an
       inverter and an always-on transmission gate, as the phase generator
       drives run and runb. The model bench measures the offset at both
       ends and the model interpolates it with the ring's period.
     - Project rows lock_offset_15 and lock_offset_24: +1.95 and +3.30 ps
       at tt, +0.33 and +0.81 at ss_hot, -6.20 and +0.87 at ff_cold in the
       CI run. The loop at FCW = 15 at tt is in the README.
   * - D3
     - serious
     - The compare bench started the transistors at the model's lock codes,
       0.9 % off 575 MHz, so its figure measured the model's tuning error
       at one code (23.6 % at tt).
     - Each side starts at its own lock codes. The transistors' fine code
       comes from the bench's own open-loop bursts and the measured fine
       gain, the figure compares each side's change from its own frequency
       before the step, and the run fails where the transistors are more
       than 0.1 % off before it.
     - agreement met again: 6.4, 6.9 and 9.9 % at tt, ss_hot and ff_cold,
       with the transistors 0.050, 0.076 and -0.016 % off before the step
       (two-core CI run of the final code; the search now takes four
       open-loop bursts).
   * - D4
     - serious
     - .ci/run took 256 CPU-minutes of user time, and the README counted
       176 of analysis time.
     - The loop bench runs exactly its 11 bursts and saves only the vectors
       it writes. ngspice's HSPICE compatibility solves every .dc point from
       a cold start, so the DAC's coarse sweeps in dac_ring and in the
       model's tuning curve are transient staircases, which halved dac_ring.
       The compare bench searches with four bursts and stops after its last
       judged burst, and the tuning curve's ring runs stop after ten
       periods of the run before: 7.3 % fewer Newton iterations in CI.
     - Not met: under taskset -c 0,1 261.2 CPU-minutes of user time and
       135.5 minutes, over CI's 120, on the final code (248.0 and 128.0 on
       the code before, within the spread of run speed); on 8 cores 286.4
       and 53.6 (signoff/pending, cpu-budget).
   * - D5
     - moderate
     - The logic bench's parameter files came from the schematic ring, and
       the model's ring curve read -10.9 MHz at code 0, fine 0.
     - The ring curve is measured down to coarse 0, fine 0, and the model
       holds any lower DAC current at that point. The files are the CI
       run's params.json at each corner, with their generator named.
     - tests/model_test.py at code 0, fine 0 on each file; the logic bench
       on the new files (0 failures).
   * - D6
     - moderate
     - spec/values.csv labels every row of kapwake.toml schematic.
     - The datasheet takes each figure's source from the configuration
       and checks it against each run's cells.spice.
     - doc/datasheet.py (make datasheet) and its tests; the label itself
       is signoff's and stays open (signoff/pending, values-label).
   * - D7
     - minor
     - The quadrature figure is the signed worst spacing of each sample,
       whose choice flips between samples.
     - The figure is the error of the p2 to p4 spacing, which runs through
       stage 4 and the start switch into stage 1, so that three sigma
       measures mismatch. The design fix of the switch's fixed error comes
       later.
     - Quadrature stretch row: 15.1 to 21.8 deg, three sigma about the mean
       of 20 samples at tt (sigma 1.1 deg; quadrature bench, extracted ring,
       CI run), against -50.3 to +66.6 for the
       signed worst spacing. The fixed error of about 18 deg remains
       (signoff/pending, quadrature-stretch).
   * - D8
     - serious
     - The plan's 150 CPU-minutes cannot close at 1.45 CPU-minutes a
       transistor burst.
     - The budget is 200 CPU-minutes of user time. Of the levers on a
       burst's cost, only saving fewer vectors kept the loop's figures
       within 3 ps and 0.01 %. A looser reltol or chgtol cut the points by
       28 and 57 % but moved the ring by 0.07 and 3.3 %, and a higher
       iteration limit changed nothing, because every rejected point is
       rejected on truncation error (doc/design_failures.rst).
     - Not met, with D4. The rows at three corners need about 50 bursts of
       the whole top a corner, 0.9 to 1.8 CPU-minutes each in the 8-core
       run, about 210 CPU-minutes before anything else. A second copy of
       the counter raised a burst's transient load time by 45 % (scratch
       run at tt), so a leaner counter is the lever left.
   * - D9
     - serious
     - The logic reported lock only at the tracking gain, first at burst 33
       in the worst case of the model's cold starts.
     - Lock rises after four bursts in the dead band with fine steps of a
       code or less and no three steps in a row the same way. Strict
       alternation locked as late as burst 61 in the model.
     - Project row locked_report: 24, 24 and 26 bursts at tt, ss_hot and
       ff_cold in the CI run. The logic bench checks the rule burst by
       burst and has a walk case in which locked must stay low.
   * - E1
     - serious
     - Loss of lock was blind inside the coarse dead band (a whole count, 4 %
       at 600 MHz) and the gain never rose once it tracked. After a 1 % jump
       of the ring's speed in lock, locked stayed high through about 60
       four-burst means more than 0.25 % off and the loop needed 63 to 70
       bursts to return.
     - Once locked, a run of fine steps the same way doubles the step on
       each further step up to the restart step of 4 codes, and reversals
       halve it. locked falls on a step that continues a run which has
       already moved 8 codes (4 at FCW 15 and 16) and on a handover
       (rtl/README.md, Lock).
     - Project rows step_off_locked, relock and false_unlocks on the model
       bench, through the model's copy of the logic, at every corner: 8, 8
       and 8 off means, relock within 18, 19 and 16 bursts and no false
       unlock at tt, ss_hot and ff_cold in the CI run. The logic bench's speed_step cases check the RTL against the
       same limits at every corner. Not judged by a row: at FCW 17 to 20 a
       1 % step leaves 9 to 10 off means (signoff/pending, lock-midband).
   * - E2
     - moderate
     - The loop bench stopped on its last burst's capture edge, so a rise of
       locked there was never seen.
     - The run stops 10 ns after the last capture, before the next start
       edge even at N = 2, and the bench reads locked after every capture.
     - The loop bench's locked_burst and its per-burst notes: 7, 7 and 8
       at tt, ss_hot and ff_cold in the CI run. At
       ss, 1.71 V, 105 C with low passives the 11-burst run now reports
       locked rising at the capture of burst 11, with 0.0125 % and +4.8 ps
       (hand run of the loop bench in benches/crossings.toml, extracted
       ring), where it reported that locked never rose.
   * - E3
     - serious
     - CPU-minutes depend on the machine, by 2.1 to 2.8 times for the same
       tree, so a two-core machine of the slower kind needs 135 minutes.
     - The budget is set as work: at most 70 % of the user time of the tree
       before the counter's redesign, both timed back to back on one
       machine.
     - Belongs to the leaner counter, not built (signoff/pending,
       cpu-budget).
   * - E4
     - minor
     - With a ring three times as fast, the band search ends at coarse 0 and
       flags a failed calibration at FCW = 24, although coarse 0 at fine 0
       could reach it.
     - No fix. A ring that far outside its band is not a case the design
       serves, and a flag that errs toward failure is safe: locked never
       rises and the next accepted write retries.
     - The logic bench's calibration case.
   * - E5
     - moderate
     - One fine code moves edge FCW by 19 to 29 ps at FCW = 24 and 57 to
       73 ps at FCW = 15, two to three times the plan, so the tracking
       dither moves the last edge by a code from burst to burst, and at ff,
       1.71 V, 105 C with low passives the loop at FCW = 15 dithers 0.27 %
       and 0.03 % slow.
     - A fine bank whose current follows the coarse current, with the
       logic's ratio and thresholds derived from the coarse code (G1 to
       G4).
     - Not built (signoff/pending, fine-step).
   * - F1
     - serious
     - No run length alone meets both the step rows and the false-unlock
       row: a length short enough to flag a 0.4 % step drops lock in noise.
     - Two thresholds: the gain doubles after a short run without touching
       locked, and locked falls on the run's movement. Judging the movement
       before the step, not after it, took the falls at FCW = 24 from 12 to
       38 in 30 000 bursts to none (doc/design_failures.rst, Loss of lock).
     - false_unlocks (0 at every corner) and step_off_locked (8 at every
       corner) in the CI run.
   * - F2
     - serious
     - Single bursts at FCW = 15 stray past 0.25 % on noise alone, so rows
       on single bursts would measure the noise.
     - The step rows judge four-burst means, as cold start does.
     - The definitions of step_off_locked and relock (model/loop.py,
       off_while_locked and relock_after, with tests).
   * - F3
     - serious
     - The 60 % budget cannot close on a leaner counter alone, and a power
       bench with the logic as kit-cell transistors in the loop would cost
       about 6.5 CPU-minutes a burst.
     - Two levers for the budget, and the power bench takes the logic's
       share from the synthesised netlist alone.
     - The power bench is built and takes the logic's share from the
       synthesised netlist alone (benches/power.tcl). That netlist is
       19 625 MOSFETs, not the 4 400 planned: in the 8-core CI run of
       0c11b3d the bench took 32.7 minutes of ngspice time at tt, 24.5 of
       analysis in the logic and 7.0 in the analog bursts. The leaner
       counter is not built (signoff/pending, cpu-budget).
   * - F4
     - moderate
     - A write of N from 4 to 16 in lock moves the ring 0.13 % through the
       hold capacitors' droop, which a run-length rule would take for a
       lost lock.
     - The movement threshold covers it, and a write of N never drops
       locked by itself. The 0.13 % turned out to be a step between N = 2
       and every N of 4 or more, from the DAC reference's recovery at
       N = 2, not droop (recorded attempts under settling-n). On this
       landing it reads 0.066 % at tt.
     - false_unlocks includes writes of N to 16, to 2 and to every N from 2
       to 16 in lock at FCW 15 and 24, three seeds, at every corner; the
       logic bench's n_change case at FCW 15 and 24: no fall in the CI
       run.
   * - F5
     - moderate
     - A handover cleared the lock count but not locked, and the restart
       step after it ran the next burst 0.55 to 0.63 % off at FCW = 15 with
       locked high.
     - locked falls on a handover.
     - The logic bench's fine_end case checks the fall at the handover's
       capture at every corner; with the rule before, the locked bursts
       after a handover were up to 0.55 % off (tb/README.md).
   * - G1
     - serious
     - With a fine step near the plan's, 8 codes would be only 0.26 % at
       FCW = 24, and a legal write of N would drop lock.
     - Loss threshold and restart cap as fractions of the frequency,
       converted to codes from the fine gain at each FCW.
     - Belongs to the fine bank of E5, not built (signoff/pending,
       fine-step). Today's thresholds are in codes, for today's fine step.
   * - G2
     - serious
     - A fine-step row judged only near fine 256 measures the wrong step,
       since a handover lands near fine = RATIO and the share at N = 2 is
       112 to 120 %.
     - The share at N = 2 back to 105 % or less, and the row judged where a
       handover lands and at N = 2.
     - Not built (signoff/pending, fine-step).
   * - G3
     - serious
     - With a proportional fine bank no single RATIO lands every handover in
       the dead band.
     - The logic derives the ratio from the registered coarse code.
     - Not built (signoff/pending, fine-step).
   * - G4
     - moderate
     - A one-count FCW change with CPC = 4 can leave the ring 3.7 to 7.4 %
       off inside the dead band, slower to pull in than a cold start.
     - CPC follows the band.
     - Not built (signoff/pending, fine-step).
   * - K1
     - serious
     - At FCW = 15 the DAC's frozen current noise gave 54 to 76 ps of
       last-edge jitter.
     - Cascoded R/2R current ladder into an opamp-held node, copied 1:2.
     - Rows jitter and jitter_fast_hot, the worse end.
   * - K2
     - moderate
     - The datasheet gave the DAC before the current ladder: 0.996 mW
       against 1.304, jitter at FCW = 24 alone.
     - Made again from a sign-off run of this tree, power at N = 2 and 16
       included.
     - make datasheet.
