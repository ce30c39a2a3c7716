Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and worked concrete cases through it. A second review of the
plan later added the cases S1 to S4. The table keeps every failing case, how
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
     - The LDO bench (benches/ldo.sp) at a static 1.68 V and full load. The
       ripple bench is not built yet.
   * - R2
     - serious
     - Bias, DAC and start path on vdd, with 20 to 30 dB of rejection, moved
       the last edge 33 to 105 ps, and the output buffer added 12 ps.
     - The DAC, phase generator and REF buffer run from vreg. The bias
       filters the LDO reference at 40 kHz and holds its mirror gates to vdd
       with 1.8 pF.
     - The ripple bench with each path's share, not built yet.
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
       back by the coarse-to-fine ratio (32), and acquisition restarts at
       g = 4.
     - The logic unit test (tb/kapwake_logic_tb.sv) drives the fine code to
       each end. The model's drift run is not built yet.
   * - R6
     - serious
     - At N = 2 the logic could not end a clear raised at 100 ns before the
       next start at 120 ns, and the counter missed edges 1 to 12.
     - The phase generator clears the counter, arm and flop while arm is
       high, REF is low and the window is closed, so the clear ends at the
       start edge.
     - The logic unit test at N = 2 and the phase generator bench
       (benches/phasegen.sp). The loop run at N = 2 on transistors and the
       model at N = 2 are not built yet.
   * - R7
     - serious
     - In tracking at one code a step moved edge FCW 9 to 21 ps, a loop
       bandwidth of 0.15 of the update rate.
     - The fine accumulator has three fraction bits and tracks at g = 1/8.
     - The logic unit test checks the gain down to 1/8. The model's
       bandwidth figure is not built yet.
   * - R8
     - moderate
     - Any write of FCW or N restarted acquisition at g = 64, and a flipped
       decision made model and transistors differ by 35 % of a step.
     - Only an accepted write that changes FCW disturbs the loop. A new N
       waits for the end of a burst.
     - The logic takes FCW and N into its working registers only at the
       capture edge. The register block, its write cases and the compare
       bench are not built yet.
   * - R9
     - moderate
     - At N = 4 eight bursts saw only five ripple phases, and at N = 5, 10
       or 15 every burst saw the same phase.
     - The ripple bench keeps N = 4, steps the ripple phase over eight
       values and fits a sine.
     - The ripple bench and its fit test, not built yet.
   * - R10
     - moderate
     - A transient sweep of 128 codes with 20 mismatch samples put the run
       over its CPU budget.
     - The DAC is swept with operating points and mapped to frequency
       through nine ring transients.
     - The dac_ring bench's CPU time in the signoff logs: 63 to 105 s a
       run, still over the 60 s that the budget gives, because every
       operating point of the sweep needs gmin stepping with the LDO and
       bias in the deck.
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
     - FCW and N enter their working registers only at the end of a burst.
       Manual codes will follow the same rule.
     - The logic unit test. The register block and manual mode are not built
       yet.
   * - S3
     - serious
     - The setup-slack figure had no arrival time for the count and
       early/late bit, so a 12 ns path from the sampler to the code registers
       showed 20 ns of slack and passed.
     - The flow's constraints will take the count and early/late bit as
       arriving 12 ns after the REF edge that closes the window and captured
       16 ns after it.
     - The flow, not built yet.
   * - S4
     - serious
     - run came from the sequencer on REF falling edges, so about half of the
       burst fell outside it.
     - run comes from the phase generator's window through a level shifter
       and driver matched to the clk_out path.
     - The loop bench prints loop.run_margin_ps, the smallest time by which
       the output cycles of a locked burst lie inside run.
