# kapwake

kapwake is the burst-mode forwarded-clock source for the transmit side of a chiplet die-to-die link on SKY130 at 1.8 V. It is a duty-cycled all-digital PLL after Drago et al., "A 200 uA Duty-Cycled PLL for Wireless Sensor Nodes in 65 nm CMOS" (IEEE JSSC, 2010), sections II and III. Every N reference cycles (REF = 25 MHz, N = 2 to 16) it presets its ring for one cycle, runs it for one cycle and sleeps for the rest. During the run the output carries exactly FCW cycles at FCW x 25 MHz (FCW = 15 to 24, 375 to 600 MHz). The codes stay in registers and the ring bias stays on two hold capacitors while it sleeps.

Two loops share one measurement. A ripple counter counts ring edges in the run window, and a subtractor with a dead band of [-1, 1) counts steers the 7-bit coarse bank. An early/late flop clocked by edge FCW steps the 9-bit fine bank bang-bang, with a gain that shifts from 64 codes in acquisition down to 1/8 code in tracking.

## Block diagram

```
            vdd (1.8 V)
   +--------+----------------------------------------------+
   |        |                                              |
 bias --> LDO --> vreg (1.5 V)                          outbuf --> clk_out (100 fF)
   |              |                                        ^  --> run
   | ib_dac       +--> DAC --idac--> ring --out--> counter-+
   +--------------->   ^ c[6:0]      ^  ^ vn,vp    | clkg, fclk, hold
                       | f[8:0]      |  +------> sampler --early--+
                       |             |                 ^          |
 ref --> phasegen --pre,run--------->+    win, clr ----+          |
            ^ preset, arm                                         |
            |                              count[5:0] --lsup--+   |
            |                                                 v   v
            +---------------------------- logic (REF falling edge, SystemVerilog)
```

| block | file | supply | job |
|---|---|---|---|
| LDO | spice/ldo.sp | vdd | PMOS pass, 1.5 V for vreg |
| bias | spice/bias.sp | vdd | resistor-referenced currents and the LDO reference |
| DAC | spice/dac.sp | vreg | 7-bit coarse and 9-bit fine R/2R current DAC in res_high_po |
| ring | spice/ring.sp | vreg | four pseudo-differential current-starved stages, start and preset switches, hold capacitors |
| phase generator | spice/phasegen.sp | vreg | REF buffer, run window, start and preset phases, the clear |
| counter | spice/counter.sp | vreg | 6-bit ripple counter, enable, arm and output gate retimed on falling ring edges |
| early/late flop | spice/sampler.sp | vreg | samples the run window on edge FCW through the replica path |
| output buffer | spice/outbuf.sp | vdd | level shifters and drivers for clk_out and run |
| level shifter | spice/lsup.sp | vdd | count and early/late bit up to the logic |
| logic | rtl/ | vdd | sequencer and the coarse and fine loops |

## Results

Every figure below comes from the SPICE schematics, with junction areas and estimated wire loads, through `signoff`; nothing is extracted from a layout yet. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, resistors and capacitors high) and ff_cold (1.89 V, -40 C, low).

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest frequency, coarse 0 | at most 375 MHz | 275.8 | 295.9 | 219.4 | dac_ring, schematic |
| highest frequency, coarse 127 | at least 600 MHz | 888.6 | 820.3 | 961.9 | dac_ring, schematic |
| largest coarse step | at most 20 MHz | 10.11 | 9.07 | 11.87 | dac_ring, schematic |
| smallest coarse step, mean less 3 sigma of 20 samples | at least 0 MHz | 0.97 | | | dac_ring, schematic, mismatch |
| fine range | at least 60 MHz | 89.4 | 75.3 | 106.2 | dac_ring, schematic |
| loop locked, last four bursts | 1 | 1 | 0 | 1 | loop, schematic |
| average burst frequency error | at most 0.25 % | 0.065 | 0.096 | 0.010 | loop, schematic |
| period error from the fourth cycle | at most 2 % | 0.51 | 0.47 | 1.06 | loop, schematic |
| whole output cycles, fewest in the last four bursts | 24 | 24 | 24 | 24 | loop, schematic |
| lock-point offset (architecture budget) | within 40 ps | -21 | -38 | +16 | loop, schematic |
| output cycles inside run, smallest margin (second review, S4) | above 0 ps | 358 | 391 | 331 | loop, schematic |
| decode margin at FCW = 17 | at least 0 ps | 1863 | 1765 | 1936 | counter, schematic |

The loop bench (benches/loop.tcl) runs in two steps at each corner. It first finds the preset codes from the LDO, bias, DAC and ring alone, started as in a burst: a false-position search for the coarse code nearest FCW x 25 MHz at fine mid-scale, with the fine code from the DAC's designed 32 fine steps a coarse step. It then closes the loop with every analog block as transistors (spice/kapwake.sp) and the logic of rtl/ in Icarus through d_cosim, from those codes and hold-capacitor voltages with the fine code 40 steps off (about 1 %), for 18 bursts at N = 4. REF comes through 100 ohm with 100 ps edges, every logic output drives its block through 300 ohm, and clk_out drives 100 fF of MIM. The figures judge the last four bursts. loop.lock_offset_ps is the time from ring edge 0 to ring edge FCW less one REF period, and loop.run_margin_ps the smallest time by which the output cycles of a locked burst lie inside run.

At ss_hot the loop does not lock within the bench's 18 bursts. The preset search there leaves the ring 3 % fast, three coarse steps follow, and the fine code is still walking down at g = 2 (600.4 MHz) when the run ends. That row stands in signoff/pending.

The runs took these CPU-minutes each (ngspice's own analysis time, from the logs of one `signoff run` on this machine): loop 18 to 22 a corner against the architecture's budget of 10, dac_ring 1.1 to 1.7 a run against 1 over 23 runs (3 corners and 20 mismatch samples), and the counter bench, whose log gives no analysis time, about 3 minutes of wall time a corner. The whole `signoff run` took 26 minutes on 8 cores and 99 CPU-minutes.

Some block budgets of the architecture are still missed on the schematic, though no row of the specification rests on them yet. The DAC's output is 1.1 % low 12 ns after preset rises (budget: a quarter of a fine step), the output buffer takes 81 uW (budget 75), the bias gives 8.4 uA to the DAC and LDO rather than 10, and the LDO needs 600 pF of MIM (about 0.3 mm2) for its droop and rejection. The block benches of the early/late flop, phase generator, output buffer, level shifter, LDO and bias (make bench) were run while those blocks were designed. Since the phase buffers and the phase generator's run drivers joined the flop's replica path, its bench has run at tt only, and it reads a lock-point offset of +105 ps. That bench starts its ring on win with no phase generator in front, so it no longer stands for the lock point. The loop bench's loop.lock_offset_ps does.

The ripple, power, model, compare, quadrature, logic and flow rows have no bench yet. They, and every other part of the specification that is not built, stand in signoff/pending, which CI prints.

## Using it

The project needs the `signoff` command of this machine's image, with ngspice 45, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Set-up and the closed loop at typical:

    make loop CORNER=tt FCW=24 N=4

The tests, then the whole sign-off of each configuration, as CI runs them:

    make ci

`make test` runs the unit tests alone, and `make bench CORNER=ss_hot` runs the block benches at one corner (`BENCH=dac_ring` picks one). `make loop BEHAVIOURAL="ring dac"` runs the loop with those blocks as their stand-ins in benches/behavioural.
