Bring-up of the closed loop
===========================

The loop was first closed in ngspice with every analog block as a
behavioural stand-in (benches/behavioural) and the real logic through
d_cosim, and then the blocks were swapped for their transistors a few at a
time. Each step below is one run of the loop bench at tt, FCW = 24, N = 4,
started from the preset codes that the bench finds with a fine-code error of
+40 codes. The first steps ran 14 or 16 bursts, the last 18. ``make loop BEHAVIOURAL="..."`` repeats any of them.

.. list-table::
   :header-rows: 1

   * - blocks on transistors
     - result
   * - none
     - locked, 0.025 % frequency error, 16 bursts, 1.2 CPU-minutes
   * - LDO and bias
     - locked, 0.031 %
   * - and output buffer and level shifters
     - locked, 0.012 %, 7.4 CPU-minutes
   * - and phase generator
     - locked, 0.185 %, lock point 76 ps early: the start delay of the phase
       generator is not in the stand-in flop's replica
   * - and counter and early/late flop
     - did not finish in 30 minutes (see Behavioural ring with a transistor
       counter in the design failures)
   * - all
     - did not lock: the phases were loaded unequally, and then the fine
       ladder settled too slowly (see the design failures)
   * - all, with the phase buffers, the narrow fine ladder and the run
       drivers in the replica path
     - locked after 18 bursts, 0.065 % frequency error, lock point 21 ps
       early, 24 whole output cycles in every locked burst

The stand-ins keep the blocks' ports, so a swap only changes which
subcircuits the bench takes from the netlist. They are not part of the IP.
The stand-in ring needs a fine time step: under the bench's 1 ns ceiling its
periods scatter by about 2.5 %, so the loop.period_error_pct of a run with
it says nothing about the design.
