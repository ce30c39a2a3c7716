# kapwake

kapwake is the burst-mode forwarded-clock source for the transmit side of a chiplet die-to-die link on SKY130 at 1.8 V. It is a duty-cycled all-digital PLL after Drago et al., "A 200 uA Duty-Cycled PLL for Wireless Sensor Nodes in 65 nm CMOS" (IEEE JSSC, 2010), sections II and III. Every N reference cycles (REF = 25 MHz, N = 2 to 16) it presets its ring for one cycle, runs it for one cycle and sleeps for the rest. Once `locked` is high, the output carries exactly FCW cycles at FCW x 25 MHz (FCW = 15 to 24, 375 to 600 MHz) in every run. During the band search and acquisition a trial with the ring slow carries fewer, because the ring stops one edge after the run window closes, so a link should wait for `locked` before it sends data on `run`. The codes stay in registers and the ring bias stays on two hold capacitors while it sleeps.

Two loops share one measurement. A ripple counter counts ring edges in the run window, and a subtractor with a dead band of [-1, 1) counts steers the 7-bit coarse bank. An early/late flop clocked by edge FCW steps the 9-bit fine bank bang-bang, with a gain that shifts from 64 codes in acquisition down to 1/8 code in tracking and, once locked, doubles again on a run of steps the same way, so that the loop follows a ring that has moved. At cold start a successive-approximation search sets the coarse code in seven bursts.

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
            +------------- logic (REF falling edge): sequencer, band search,
                           loops, lock detector, registers <--> reg_* , locked
```

| block | file | supply | job |
|---|---|---|---|
| LDO | spice/ldo.sp | vdd | PMOS pass, 1.5 V for vreg, 116 pF of MIM over 480 pF of MOS gate |
| bias | spice/bias.sp | vdd | resistor-referenced currents and the LDO reference |
| DAC | spice/dac.sp | vreg | 7-bit coarse R/2R current ladder with cascoded legs and 9-bit fine R/2R voltage ladder in res_high_po, summed at a node that an opamp holds at vreg/2 and copied 1:2 into the ring; about 16 fine codes a coarse step at tt |
| ring | spice/ring.sp, layout/ring.tcl | 575.9 | 320.3 |
| phase generator | spice/phasegen.sp | 10.7 | 7.7 |
| counter | spice/counter.sp | vreg | 6-bit ripple counter, enable, arm and output gate retimed on falling ring edges |
| early/late flop | spice/sampler.sp | vreg | samples the run window on edge FCW through the replica path |
| output buffer | spice/outbuf.sp | vdd | level shifters and drivers for clk_out and run |
| level shifter | spice/lsup.sp | vdd | count and early/late bit up to the logic |
| logic | rtl/ | 264.0 | 157.4 |

## Using it

The logic runs on the falling edge of REF and is driven through its registers (rtl/README.md has the full map and the rules).

| addr | register | reset | contents |
|---|---|---|---|
| 0x0 | CTRL | 0x00 | bit 0 enable, bit 1 manual |
| 0x1 | FCW | 24 | 15 to 24 |
| 0x2 | N | 4 | 2 to 16 |
| 0x3 | GAIN | 0x59 | bits 3:0 acquisition gain, bits 7:4 restart gain, as exponents of a step in eighths of a code |
| 0x4 | RATIO | 20 | fine codes that one coarse step replaces at a fine end |
| 0x5 | CPC | 4 | coarse codes a count, for a one-count FCW change |
| 0x6 to 0x8 | MCOARSE, MFINE_LO, MFINE_HI | 0, 0, 1 | manual codes |
| 0x9 to 0xC | CODE_COARSE, CODE_FINE_LO, CODE_FINE_HI, COUNT | | read-back |
| 0xD | STATUS | 0 | bit 0 locked, bit 1 searching, bit 2 calibration failed, bit 3 error (write 1 to clear) |

After reset, write FCW and N and then CTRL = 0x01. The band search runs for seven bursts (STATUS.searching), the fine loop acquires, and `locked` rises once four bursts in a row have the count in the dead band and fine steps of one code or less, with no three steps in a row the same way. The gain goes on halving to its tracking value of 1/8 code after that.

While `locked` is high, a run of fine steps the same way means the ring has moved, so the step doubles on each further step of the run, up to the restart step of 4 codes, and every reversal halves it again. The run must hold two steps before the first doubling, and three from FCW 15 to 18 or once the step is 2 codes or more. `locked` falls when a step continues a run that has already moved the fine code by 8 codes (4 codes at FCW 15 and 16, where a code moves the last edge about three times as far), when the count leaves the dead band, at a fine-end handover, and on a search, a manual capture, an accepted FCW change or disable. A write of N leaves it alone. So `locked` high means that the loop has settled and has not seen the ring move since. In the model, after the ring's speed steps by up to 1 % in lock, at most 8 four-burst means stray more than 0.25 % while `locked` is still high, and the loop reports lock again within 30 bursts (the rows step_off_locked and relock below). A write of FCW outside 15 to 24, of N outside 2 to 16, or to a read-only or unmapped address is refused and sets STATUS.error. Accepted FCW writes and manual codes take effect at the end of a burst. A one-count FCW change moves the coarse code by CPC and restarts the fine loop at the restart gain, and a larger one reruns the band search. A calibration that can't succeed sets STATUS bit 2, never reports lock, and is retried on the next accepted write or enable. Stored codes can be loaded through manual mode (CTRL = 0x03, then 0x01), which starts the loop warm without a search.

## Results

The ring is drawn in Magic (layout/ring.tcl) and every bench that uses it simulates the netlist that signoff extracts from that layout, with capacitance only. The other blocks are SPICE schematics with junction areas and estimated wire loads. Every figure below comes from the CI run of this landing on a clean clone (`signoff run` of signoff/kapwake.toml and signoff/ring.toml), or from the phase-domain model fed by those benches in the same run. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, resistors and capacitors high) and ff_cold (1.89 V, -40 C, low). The jitter is an estimate from the impulse sensitivity function and .noise, not a measurement of random jitter. doc/datasheet.rst and its plots were made by the steps of `make datasheet` (doc/datasheet.py and doc/plots/*.py) on the results of a clean-clone .ci/run of 52ed18f, whose spec/values.csv equals the one quoted here, and of the power bench at tt, FCW = 24 and N = 2 and 16 (`make power`) in that clone.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest frequency, coarse 0 | at most 375 MHz | 213.7 | 201.4 | 230.4 | dac_ring, extracted ring |
| highest frequency, coarse 127 | at least 600 MHz | 862.5 | 783.4 | 972.8 | dac_ring, extracted ring |
| largest coarse step, interpolated between nine simulated codes | at most 20 MHz | 14.48 | 12.75 | 16.67 | dac_ring, extracted ring |
| smallest coarse step, mean less 3 sigma of 20 samples | at least 0 MHz | 0.13 | | | dac_ring, extracted ring, mismatch |
| fine range | at least 60 MHz | 208.7 | 156.5 | 283.6 | dac_ring, extracted ring |
| ring alone, period error from the fourth cycle at 600 MHz | at most 2 % | 0.067 | 0.195 | 0.091 | ring_start, extracted ring (signoff/ring.toml) |
| last-edge movement under 30 mV of 10 MHz ripple, at the codes of FCW = 15 | at most 60 ps | 21.7 | 48.7 | 28.8 | ripple, extracted ring |
| loop locked, last four bursts | 1 | 1 | 1 | 1 | loop, extracted ring |
| average burst frequency error | at most 0.25 % | 0.027 | 0.015 | 0.031 | loop, extracted ring |
| period error from the fourth cycle | at most 2 % | 0.47 | 0.27 | 0.70 | loop, extracted ring |
| lock point of the settled loop (project row) | within 40 ps | -5.9 | -2.3 | -12.5 | loop, extracted ring |
| burst at which the logic's locked output rose | | 10 | 7 | 8 | loop, extracted ring |
| random jitter of the last edge, estimate, the worse of the lock codes of FCW = 15 and 24 | at most 30 ps (stretch 20) | 23.0 | 23.2 | 23.2 | model bench, estimate from benches on the extracted ring; the worse end is FCW = 15 at every corner (13.8, 13.2 and 14.5 ps at FCW = 24) |
| random jitter of the last edge at ff, 1.71 V, 105 C with low passives, the worse end (project row) | at most 30 ps | | | 28.6 | model bench at ff_cold with supply and temperature set, estimate from benches on the extracted ring |
| cold start, worst over FCW 15 to 24 and N 2 to 16 | at most 30 bursts | 22 | 20 | 24 | model, from benches on the extracted ring, with each FCW's noise taken between the two ends of the band |
| locked output from cold start, worst (project row) | at most 30 bursts | 27 | 24 | 29 | model, from benches on the extracted ring |
| tracking bandwidth over REF/N, worst over N, through the logic | at most 0.1 | 0.089 | 0.080 | 0.090 | model, from benches on the extracted ring |
| four-burst means more than 0.25 % off while locked, after steps of +-0.4 % and +-1 % of the ring's speed in lock (project row) | at most 8 | 8 | 8 | 8 | model, from benches on the extracted ring |
| bursts from such a step until locked again with every later mean within 0.25 % (project row) | at most 30 | 16 | 21 | 16 | model, from benches on the extracted ring |
| falls of locked over 60 000 locked bursts and over writes of N in lock (project row) | 0 | 0 | 0 | 0 | model, from benches on the extracted ring |
| average power from the 1.8 V rail in lock, N = 4, 600 MHz, logic included | at most 1.5 mW | 1.304 | | | power, extracted ring, logic as kit-cell transistors |
| settled frequency at N = 16 against N = 2, fixed codes (project row) | at most 0.1 % | 0.014 | 0.061 | 0.018 | model bench, open-loop bursts of the extracted top |
| settling at fixed codes from the third burst (project row) | at most 0.05 % | 0.019 | 0.007 | 0.030 | model bench, open-loop bursts of the extracted top |
| open-loop lock point at FCW = 15 and 24 (project rows) | within 40 ps | +7.6, -0.8 | -8.6, -1.3 | -5.8, +2.7 | model bench, extracted top |
| model against transistors after FCW 23 to 24, worst burst | at most 20 % of the step | 4.3 | 16.7 | 7.9 | compare, model and extracted ring |
| transistors off 575 MHz before the step (the run fails over 0.1 %) | | 0.033 | 0.063 | 0.020 | compare, extracted ring |
| error of the p2 to p4 spacing (through the start switch), 3 sigma about the mean of 20 samples | stretch, within 2 deg | **15.3 to 22.7** | | | quadrature, extracted ring, mismatch |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic, RTL in Icarus |
| routing and antenna violations of the logic | 0 | 0 | | | flow, ORFS on sky130hd |
| worst setup slack of the logic, slow and fast Liberty, 5 % derate | at least 0 ns | 0.395 (slow) | | | flow, ORFS on sky130hd |
| worst hold slack of the logic, slow and fast Liberty, 5 % derate | at least 0 ns | 0.103 (slow) | | | flow, ORFS on sky130hd |
| share of a fine step in the next burst at N = 2 (L1) | at least 90 % | 100.2 | 99.6 | 100.1 | nextburst, extracted ring |
| decode margin at FCW = 17 | at least 0 ps | 1858 | 1761 | 1931 | counter, schematic |
| decode margin at ss, 1.71 V, -40 C | at least 0 ps | | 1716 | | counter, schematic |
| code 127 at ss, 1.71 V, -40 C | at least 600 MHz | | 694.5 | | dac_ring, extracted ring |
| coarse step (interpolated between nine simulated codes), fine range at ss, 1.71 V, -40 C | at most 20 MHz, 80 to 130 MHz | | 12.15, 92.9 | | dac_ring, extracted ring |
| code 0 at ff, 1.71 V, 105 C | at most 330 MHz | | | 283.1 | dac_ring, extracted ring |
| coarse step (interpolated between nine simulated codes), fine range at ff, 1.71 V, 105 C | at most 20 MHz, at least 60 MHz | | | 17.52, 353.3 | dac_ring, extracted ring |

The dac_ring bench simulates the ring at nine coarse codes (0, 16, 32 ... 112 and 127) and takes every other code's frequency from a quadratic in the DAC's current through the nearest three. Its coarse-step figures are therefore interpolated between those nine codes, and the steps at codes 0 to 2, where the tuning curve is steepest, are not simulated one by one.

The coarse bank is an R/2R current ladder whose legs carry the output's current themselves, with cascodes that hold every leg's top at vreg/3, and node a's current reaches the ring through a 1:2 copy (doc/design_failures.rst, DAC current noise at the low end of the band). The DAC before it set its current as the difference of two ladder currents and copied it 18.6 times, so its thermal noise, frozen over each burst, gave 54 to 65 ps of last-edge jitter at the lock codes of FCW = 15 and 76 ps at ff, 1.71 V, 105 C. The jitter row now judges the worse of the lock codes of FCW = 15 and 24, and the project row jitter_fast_hot holds the same figure at ff, 1.71 V, 105 C with low passives, where the least current sets the frequency: 28.6 ps there, the DAC and bias 25.0 ps of it. The model takes each FCW's noise between the two ends, so the cold-start and step rows see the low end too. The DAC's output now runs through the sleep, because switching it off there let vreg rise and ran the bursts at N = 16 0.2 % fast against N = 2; with its leg opamp fast enough to follow vreg between bursts, N = 16 reads 0.014, 0.061 and 0.018 % from N = 2. The power row is met at 1.304 mW (Power, below), over the architecture's budget of 980 uW and the goal of 0.75 mW: the current ladder, its opamp and the output through the sleep cost about 0.33 mW against the DAC before. The quadrature stretch row misses because the start switch sits in the loop between stage 4 and stage 1 and lengthens the two spacings that run through it by about 18 degrees. Its figure is the error of one of them, p2 to p4, so its three sigma measures mismatch. A fine step reaches the next burst at N = 2 in full (99.6 to 100.2 %), and the model takes the measured share. Every open item stands in signoff/pending, which CI prints.

A release check (`signoff run --release`) on 0c11b3d, on six cores beside other runs, gave ring SIGNOFF PASS and kapwake SIGNOFF FAIL, refusing only settling_model, which was then open without records of its attempts. That row is met on this landing and no longer carries out_of_reach. The release was not run on this landing.

The loop bench (benches/loop.tcl) finds preset codes from the LDO, bias, DAC and ring alone, then starts the closed loop warm through the registers with the fine code 8 steps off, every analog block as transistors and the logic of rtl/ in Icarus through d_cosim, for exactly 11 bursts at N = 4. REF comes through 100 ohm with 100 ps edges, every logic output drives its block through 300 ohm and clk_out drives 100 fF of MIM. The figures judge the last four bursts.

### Loss of lock

The dead band is a whole count (25 MHz, 4 % at 600 MHz), so the count alone can't see a ring that has moved by less than that. Before this rule, a 1 % step of the ring's speed in lock left about 80 four-burst means more than 0.25 % off with `locked` still high, and at 1/8 code a burst the fine loop had not come back 80 bursts later (model on the parameter files in tests/cases). Now the gain doubles on a run of steps once locked, and `locked` falls on the run's movement (Using it, above). The model bench steps the ring's speed by +-0.4 % and +-1 % in lock at FCW 15 and 24, N 2 to 16 and three seeds, through the model's copy of the logic. In the CI run at most 8 four-burst means were off while locked at every corner, and the loop locked again with every later mean on target within 16, 21 and 16 bursts at tt, ss_hot and ff_cold. `locked` never fell in 10 000 locked bursts at FCW 15 and 24, N = 4, three seeds, nor over writes of N to 16, to 2 and to every N from 2 to 16 in lock, which move the ring by up to 0.13 % through the hold capacitors' droop. The logic bench puts the RTL through the same steps at every corner (60 cases, 0 failures), and it checks that `locked` falls at the capture of a fine-end handover and never on a write of N.

The tracking bandwidth is now measured through the logic, gain rule included. It reads 0.089, 0.080 and 0.090 of REF/N in the CI run, because a step of one code at FCW = 15 starts runs that double the gain. The rows judge FCW 15 and 24. In between, the thresholds, set in codes, fit the fine step less well (signoff/pending, lock-midband). The attempts that missed are in doc/design_failures.rst, "Loss of lock".

The loop bench now runs 10 ns past its last burst's capture and reads `locked` after each capture. At tt, ss_hot and ff_cold `locked` rose at burst 10, 7 and 8 of 11 in the CI run. At ss, 1.71 V, 105 C with low passives, where the bench used to report that `locked` never rose, it now rises at the capture of burst 11 (hand run, doc/crossings.rst).

The logic goes through the kit's stock OpenROAD flow (`make flow`, flow/README.md) with REF at 40 % duty, the count arriving 3 ns and the early/late bit 12 ns after the edge that closes the run window, and both captured 16 ns after it. In the CI run it routed with no violation, and the worst slack with a 5 % derate was 0.395 ns for setup and 0.103 ns for hold, both at the slow corner (ss_n40C_1v60). The early/late bit reaches the state flops through one kit multiplexer with 1.05 ns of setup slack (hand run of `make flow` on the same RTL). The synthesised netlist is left in build/flow for the power bench.

### Settling to the burst load

The LDO's first stage has a fixed gain (a 270 kohm resistor from its output to the mirror's diode node) instead of the lag-lead network that settled over microseconds, so vreg sits on a load line of about 30 ohm and every burst sees the same vreg from the first after enable. In the model bench's open-loop bursts at fixed codes on the extracted top (CI run of this landing), each burst from the third after enable stays within 0.019, 0.007 and 0.030 % of the last two at tt, ss_hot and ff_cold, against 0.20 % at tt with the lag-lead network in a scratch run of the same bursts on an earlier landing. The settled frequency at N = 16 is 0.014, 0.061 and 0.018 % from that at N = 2 at the same codes, against 0.1 %. The bench prints the change over the first long sleep apart as the hold capacitors' droop, but that label is wrong. The DAC's current follows vreg, which sits a few millivolts higher after a long sleep. The DAC's output therefore runs through the sleep, so that the rail carries the same load whatever N is, and its leg opamp follows a step of vreg/3 to 95 % in 40 ns (doc/design_failures.rst, Bursts at N = 16 fast after the new DAC). Earlier attempts at this figure on the DAC before are recorded in doc/attempts under settling-n. The LDO bench (`make bench BENCH=ldo`, by hand) reads 13.0, 14.5 and 11.9 mV of droop and 40.3, 42.8 and 33.5 dB of rejection at 10 MHz at tt, ss_hot and ff_cold, against 15 mV and 33 dB in the architecture, with a quiescent current of about 32 uA. At two crossings it misses by 0.3 to 0.4 mV of droop and 1.6 dB of rejection (doc/crossings.rst). A gate stage at twice the current with a 0.3 pF lead met every crossing in that bench, but in the CI run of 363d0f7, on the DAC before with a faster reference divider, it raised N = 16 against N = 2 to 0.196 % at tt, so it was set back (signoff/pending, crossings-ldo). Phase margin at full load is 66, 62 and 69 degrees (scratch loop-gain deck, before the bias change).

### Power

The power bench (benches/power.tcl) measures the average power from the 1.8 V rail over two whole burst periods in lock at tt. First the whole analog top runs as transistors, the ring extracted, with a 0 V probe in every block's supply pin: preset codes from the ring alone, one trim of the fine code from three bursts, then six bursts at the lock codes with the regulator settled, of which the last two periods are averaged. Then the logic's netlist from ORFS synthesis, flattened, runs alone as the kit's cell transistors (2 208 cells, 19 625 MOSFETs), warm-started through the registers and fed the count and early/late bit of a locked burst; its locked output must be high over its window. The figures at N = 4 are from the CI run of this landing. The N = 2 and N = 16 columns are from `make power N=2` and `make power N=16` (tt, FCW = 24, extracted ring) on 52ed18f, whose netlists are this landing's.

| block, uW | budget | N = 2 | N = 4 | N = 16 |
|---|---|---|---|---|
| LDO quiescent | 110 | 90.3 | 81.4 | 74.6 |
| bias | 55 | 30.3 | 30.3 | 30.3 |
| DAC, core and output branch | 315 | 537.6 | 541.7 | 542.6 |
| ring | 115 | 576.2 | 349.9 | 180.5 |
| counter and early/late flop | 25 | 79.2 | 39.4 | 9.9 |
| phase generator | 20 | 10.6 | 7.7 | 4.1 |
| output buffer into 100 fF | 75 | 166.1 | 83.0 | 20.7 |
| level shifters | | 15.4 | 7.5 | 1.9 |
| logic | 150 | 253.5 | 163.1 | 85.3 |
| total | 980 | 1759.1 | 1304.0 | 949.7 |

The analog shares add up to the rail's current within 0.000 %, and the LDO's output capacitor gave up 0.002 % of the total over the window. The DAC's output current flows through the ring's bias diodes, so the DAC's share carries the ring's mirror current. Five blocks are over their lines of the budget at N = 4:
- the DAC by 226.7 uW, 25 % of it drawn in the run cycle: the current ladder carries about 86 uA whatever the code, its leg opamp 76 uA, and the output runs through the sleep (Results, above);
- the ring by 234.9 uW, 69 % of it drawn in the run cycle: about 0.54 mA from the rail while it runs at 600 MHz. The architecture's 115 uW is for the run alone, and it already expected about 180 uW from the currents landed then; the ring's bias mirror now also runs through the sleep with the DAC's output (Results, above);
- the counter and flop by 14.4 uW, 86 % of it in the run cycle, where its 355 MOSFETs count 600 MHz edges;
- the output buffer by 8.0 uW, 99 % of it in the run cycle: the 100 fF alone takes 49 uW (C V^2 f over one REF cycle in four), the buffer's own stages the rest;
- the logic by 13.1 uW. In a scratch run of the same deck on an earlier landing single REF periods of the window drew 66 to 310 uW, so even the quietest period of a burst period draws 40 % of the average; its 135 flip-flops take REF on every cycle.

At N = 4 the total, 1.304 mW, is within the specification's 1.5 mW, 324 uW over the budget's 980 uW and 74 % over the goal of 0.75 mW; the DAC and the ring are the levers. N = 2 reads 1.759 mW, above the 1.5 mW that the specification sets at N = 4 alone, and N = 16 0.950 mW: the DAC's 0.54 mW and the ring's bias mirror run through the sleep, so power falls less with N than on the DAC before (1.52 and 0.49 mW, hand runs of the same bench on e64ba49 and 0c11b3d). The routed netlist's clock-tree and hold buffers are not in the synthesised one, so the logic's share leaves out the clock tree. The bench runs at tt alone, where the specification states power: it costs about 7 minutes of ngspice analysis for the analog bursts and 24 for the logic at N = 4 in the CI run (1.5 GB), against the plan's expectation of about one loop bench, because the logic is four times the plan's size in MOSFETs (doc/design_failures.rst, Power bench).

### Other runs

These were made by hand with `signoff sim` outside CI on the design of this landing, extracted ring, unless a row says otherwise.

| run | result |
|---|---|
| `make loop FCW=15` at tt | locked at coarse 12 and fine 264 to 265, 0.043 % frequency error, 0.54 % period error, lock point -18.0 ps (its bursts dither between about -50 and +15 ps, one fine code apart), locked output up at burst 7, 7.5 minutes of ngspice analysis |
| `make loop N=2` at tt | locked at coarse 38 and fine 264 to 265, 0.007 % frequency error, 0.43 % period error, lock point +7.3 ps, locked output up at burst 8, 8.0 minutes of ngspice analysis |
| `make loop N=16` at tt | locked at coarse 38 and fine 263 to 264, 0.004 % frequency error, 0.48 % period error, lock point +5.2 ps, locked output up at burst 7, 10.5 minutes of ngspice analysis |
| ripple at the codes of FCW = 24, the figure alone | 18.5, 23.8 and 16.5 ps at tt, ss_hot and ff_cold, in a clean-clone run of .ci/run on an earlier landing, before the row moved to the codes of FCW = 15. At tt that run started from an operating point with the window latch at its balance point and vreg 6 mV low; with the latch held closed the same bench reads 19.1 ps (hand run). The FCW = 15 codes are worse at tt (21.8 ps) and ff_cold (18.0 ps), the FCW = 24 codes at ss_hot (24.6 ps at four phases in a hand run), so the row does not judge the worse end there (signoff/pending, ripple-band, with three recorded attempts) |
| dac_ring, nextburst and the early/late flop at the six crossings (`make crossings`, without mismatch samples), on this landing's DAC | every row and budget met: band 162.9 to 1045 MHz, largest coarse step 17.5 MHz, fine range at least 92.9 MHz, smallest next-burst share 99.8 %, longest flop resolve time 1023 ps (doc/crossings.rst) |
| ripple with each path's share at tt (`make ripple`), on the schematic, on a DAC two designs before the current ladder and with the bench's earlier single pacing sine | 4.2 ps through the ring, 7.0 ps through the references, 11.6 ps through the output buffer, against 28, 12 and 12 ps in the architecture's budget |
| the LDO and bias benches at the six crossings (`make crossings`) | doc/crossings.rst: the bias now draws at most 24.6 uA against its 30 uA (30.8 uA before, at ss, 1.71 V, 105 C with low passives). The LDO reads 15.4 and 15.3 mV of droop against 15 at ff and at ss with low passives, both at 1.71 V and 105 C, and 31.4 dB of rejection against 33 at the latter (signoff/pending, crossings-ldo, three recorded attempts). The counter, phase generator, output buffer and level shifter are unchanged since their crossings runs |

### Simulation time

CPU is counted as the user time of .ci/run on a clean clone (`/usr/bin/time -v`, everything counted), and it depends on the machine: the landing before the last took 286.4 CPU-minutes on 8 cores of one machine, and the same tree took 149.4 here. Every figure below is from one 8-core machine whose `lscpu` names its processor AMD EPYC.

| tree | cores | user time (CPU-minutes) | wall time (minutes) |
|---|---|---|---|
| ed07126, two landings before | 8 | 149.4 | 26.1 |
| 1d270b1, the landing before | 8 | 155.6 | 26.8 |
| 1d270b1 | 2 (`taskset -c 0,1`) | 139.6 | 72.5 |
| 1d270b1, final tree (only tests and documents changed), machine otherwise idle | 8 | 167.7 | 28.4 |
| this landing, 0c11b3d, with the power bench | 8 | 167.7 | 36.3 |
| this landing, 0c11b3d | 2 (`taskset -c 0,1`) | 172.0 | 89.0 |
| landing 0c11b3d, final tree 4fd0ea8 (the changes listed below), machine otherwise idle | 8 | 162.6 | 35.9 |
| e64ba49 (the bias's half-size LDO output, the ripple bench's held latches), with two hand power runs on the same machine | 8 | 153.8 | 35.2 |
| this landing (the current-ladder DAC), `signoff run signoff/kapwake.toml` alone, without the build, tests and ring configuration, with niced hand runs beside it | 8 | 201.1 | 39.1 |
| 1b8304c (the current-ladder DAC), whole `.ci/run` on a clean clone, machine otherwise idle | 8 | 206.4 | 38.3 |
| 52ed18f (comments and documents only), whole `.ci/run` on a clean clone, machine otherwise idle | 8 | 259.2 | 46.8 |
| 52ed18f again, with the power bench at N = 2 and 16 by hand beside it | 8 | 299.0 | 61.2 |
| 8800427 (the datasheet made again, documents only), whole `.ci/run` on a clean clone, machine otherwise idle | 8 | 238.3 | 44.7 |
| ccf6223 (documents only after 8800427), whole `.ci/run` on a clean clone, machine otherwise idle | 2 (`taskset -c 0,1`) | 190.8 | 109.1 |

This landing's DAC adds about a fifth to the sign-off's CPU time: its leg opamp, cascodes and ladders add devices to every burst of the whole top. The whole .ci/run of ccf6223 on a clean clone under `taskset -c 0,1`, the same netlists as 1b8304c, took 109.1 minutes, within CI's 120 with 11 minutes of room on this machine (signoff/pending, cpu-budget), and gave the 8-core run's spec/values.csv byte for byte. The run of e64ba49 shared the machine with two hand runs of the power bench, so its time is not a clean measure. The three idle runs of 1b8304c, 52ed18f and 8800427 simulate the same netlists and gave the same spec/values.csv, yet took 206.4 to 259.2 CPU-minutes, so this machine's own spread from day to day is about a quarter; the run of 52ed18f beside the power runs is not a clean measure. This landing was not meant to cut CI's work, so no ratio against the landed main is claimed here; that is the leaner counter's measure. It ended kapwake SIGNOFF PASS and ring SIGNOFF PASS, because every row of signoff/kapwake.toml is met, stretch rows apart, and every item left in signoff/pending is the project's own. The two runs of 0c11b3d are the baseline of the leaner counter, which must bring the work to 70 % of them. They ended as the landing before did, with the power row now met: kapwake SIGNOFF OPEN (36 of 37 spec items, settling_model open on the pending list), ring SIGNOFF PASS. The two-core run started 16 minutes before the 8-core run ended, so for those minutes both shared the machine, and the hand runs of the power bench at N = 2 and 16 ran beside the two-core run on the other six cores (`taskset -c 2-7`). This landing adds the power bench at tt alone: 32.7 minutes of ngspice time in the 8-core run, 7.0 of analysis in the analog bursts and 24.5 in the logic. The user time came out the same as the landing before's final tree because every other bench ran faster on the day: the per-bench figures below are the sums of each ngspice log's elapsed time in each run, including set-up, operating points and gmin stepping, and the transistor work of every bench but power is unchanged.

| bench | runs | ed07126, 8 cores | 1d270b1, 8 cores | 1d270b1, 2 cores | 0c11b3d, 8 cores | 0c11b3d, 2 cores |
|---|---|---|---|---|---|---|
| dac_ring | 3 corners, 20 mismatch samples, 2 crossings | 15.5 | 11.7 | 12.3 | 9.9 | 10.4 |
| nextburst | 3 | 6.2 | 7.5 | 6.2 | 6.5 | 6.0 |
| loop | 3 | 27.0 | 23.7 | 20.6 | 18.9 | 18.2 |
| model | 3 | 46.2 | 49.6 | 40.3 | 43.6 | 43.2 |
| compare | 3 | 26.9 | 28.5 | 22.5 | 26.1 | 25.4 |
| ripple | 3 | 17.2 | 14.3 | 14.9 | 11.6 | 11.7 |
| quadrature | 20 mismatch samples | 1.8 | 1.6 | 1.3 | 1.5 | 1.5 |
| power | 1 (tt) | | | | 32.7 | 34.6 |
| flow (its own CPU-minutes) | 1 | | 15.2 | 13.8 | 15.0 | 13.5 |

The final tree differs from 0c11b3d by a procedure that the model and power benches now share, with both decks unchanged to the byte, by make power's exit at other N, by the datasheet's paths to the power runs, by the settling row's records and by documents. The final tree's clean-clone run ended with the same verdicts and the same spec/values.csv. This landing's two-core run gave every figure of its 8-core run to the printed digit (spec/values.csv of both runs compared) and took 89.0 minutes, within CI's 120 on this machine. In 1d270b1's runs the two-core run gave every figure of the 8-core run to the printed digit, the flow's included, and stayed within CI's 120 minutes on this machine; the user time is lower on two cores because each simulation runs faster with fewer beside it. What is left is mostly bursts of the whole top on transistors: 816 MOSFETs, at about 30 time points a nanosecond while the ring runs, with 28 % of the points rejected on truncation error and about four Newton iterations a point. The rows at three corners need about 50 of them a corner (loop 11, model 19, compare 11, ripple 8) and nextburst's two copies. Looser tolerances cut the points but moved the ring by 0.07 to 3.3 %, and a reltol of 2e-3 with trtol halved to keep the step control cut the iterations by only 1 % (doc/design_failures.rst). The counter is the largest cost in a burst: a second copy of it on the same ring output raised the transient load time of one open-loop burst at tt from 77 to 112 s (scratch run, extracted ring), so it takes about 45 % of every burst, and 78 of its 355 MOSFETs only decode the static last-count inputs. The power bench's logic, 19 625 MOSFETs, is now the largest single run. The budget stands in signoff/pending as cpu-budget.

## The drawn ring

The ring is the one block drawn so far. layout/ring.tcl is a Magic script that places the kit's device generators and writes out every wire, via and label. The four stages stand in a row of equal 14.3 um columns with every stage-to-stage link the same metal4 jumper, and the replica stage for the early/late flop is a fifth column beside stage 4 with the same wiring. Each stage's dummy start switches sit in the next column where the start switches sit in stage 1's. The bias diodes and their mirror are at the right end beside the hold capacitors Cn and Cp, and the start compensation capacitor is at the left edge over the run and runb straps. The cell is 136.8 x 46.2 um (6319 um2).

![drawn layout of the ring](doc/plots/ring_layout.png)

The plot is made by doc/plots/ring_layout.py with KLayout's Python module from the GDS that `make layout` builds (`make layout-plot`).

| target | what it runs |
|---|---|
| `make layout` | Magic on layout/ring.tcl, writing build/layout/ring.gds |
| `make lvs` | `signoff run signoff/ring.toml --only lvs` |
| `make extract` | `signoff extract signoff/ring.toml ring`, the netlist that the benches simulate |
| `make layout-plot` | doc/plots/ring_layout.png from the GDS |

signoff/ring.toml signs the ring off on its own: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the row ring_settling (the ring alone, preset and started at 600 MHz, each period from the fourth against the burst mean) on the extracted netlist at every corner. Its last run ended in SIGNOFF PASS. In `make extract` of this layout each phase node carries 14.3 to 16.5 fF of wiring (ya4 and yb4 the most, for the crossed return to stage 1), and the replica's nodes are within 0.4 fF of stage 1's.

The first drawn ring ran at 0.55 of its schematic at equal current, and its top end at ss_hot fell near 620 MHz. The stage sources, switching pairs, latch, bias diodes and replica were doubled and the DAC's output copy tripled, the dummy switches became one-sided, and a 20 fF capacitor from run to vp returns the charge that the larger sources' gates give up at the start (doc/design_failures.rst, "The drawn ring"). The RTL's defaults are unchanged. RATIO stays 20 fine codes a coarse step, where the current-ladder DAC gives about 16 at tt, so a fine-end handover leaves the ring about a fifth of a coarse step off for the fine loop to take up; a count is about four coarse steps near 600 MHz on the extracted ring (25 MHz against an average step of 5.1 MHz at tt, 649 MHz over 127 codes in the CI run's dac_ring).

## Area

Device area from the netlists (`tclsh benches/area.tcl`): a MOS device counts W x (L + 0.58 um), a resistor its body, a MIM capacitor its plates. MIM sits between metal 3 and 4 over a block's own devices, so a block's footprint is the larger of the two. It is an estimate before layout, except for the ring, whose row is its drawn cell.

| block | silicon (um2) | MIM (um2) | footprint (um2) |
|---|---|---|---|
| ldo | 61585 | 57700 | 61585 |
| bias | 681 | 4500 | 4500 |
| dac | 5411 | 892 | 5411 |
| ring, drawn cell (devices 665, MIM 733) | | | 6319 |
| phasegen | 80 | 0 | 80 |
| counter | 195 | 0 | 195 |
| sampler | 41 | 0 | 41 |
| outbuf | 30 | 0 | 30 |
| lsup (x7) | 21 | 0 | 21 |
| total | | | 78182 |

The IP takes about 0.078 mm2 against the architecture's 0.1 mm2, with the ring as drawn and the other blocks as device estimates. VREG's decoupling is 116 pF of MIM stacked over 480 pF of thin-oxide NMOS gate, where the first cut spent 0.3 mm2 on 600 pF of MIM (L5). Its gate area is 0.0576 mm2, but with the diffusion ends that the estimate adds the MOS capacitor counts 0.061 mm2, just over the 0.06 mm2 aimed at. The ripple row and the LDO bench's droop and rejection still hold with it.

## Building and testing

The project needs the `signoff` command of this machine's image, with ngspice 45, Icarus Verilog, Magic, Python 3.11, the SKY130 PDK under `$PDK_ROOT`, and for the flow Yosys, OpenROAD, KLayout and OpenROAD-flow-scripts under `$FLOW_HOME`. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending. The model and the logic bench use NumPy, SciPy, pytest and cocotb, and the datasheet's plots Matplotlib, at the versions pinned in requirements.txt, which `make venv` installs into build/venv.

The tests, then the whole sign-off of each configuration, as CI runs them:

    make ci

| target | what it runs |
|---|---|
| `make test` | unit tests of the logic, the measurement scripts and the model |
| `make loop CORNER=tt FCW=24 N=4` | the closed loop on transistors at one corner, about 8 minutes at N = 4 |
| `make bench CORNER=ss_hot` | the block benches at one corner (`BENCH=dac_ring` picks one), about 5 minutes |
| `make ripple CORNER=tt` | the ripple bench with each path's share, at the codes of FCW = 15 unless FCW is given, about 12 minutes |
| `make model CORNER=tt` | the model bench and the compare bench at one corner, about 25 minutes |
| `make power CORNER=tt FCW=24 N=4` | the power bench at one corner, FCW and N, about 40 minutes at N = 4 (8 of them the analog bursts, the rest the logic) |
| `make logic` | the logic bench and the reset test |
| `make flow` | the logic through the kit's stock OpenROAD flow into build/flow, then the flow bench's figures (flow/README.md), about 9 minutes |
| `make datasheet` | doc/datasheet.rst and its plots from the sign-off run in build/signoff (`SIGNOFF_RESULTS=DIR` for another run); it runs `signoff run` on both configurations first where their results are missing (about 30 minutes on 8 cores), and the power bench at N = 2 and 16 where those runs are missing (about 40 and 60 minutes) |
| `make crossings` | every block's shortest bench at the six crossings of benches/crossings.toml, outside CI, about an hour |

`make loop BEHAVIOURAL="ring dac"` runs the loop with those blocks as their stand-ins in benches/behavioural, which served the bring-up (doc/bring_up.rst). A wrong CORNER, FCW or N stops with the values allowed. Every target that runs for minutes first prints what it runs and about how long it takes. The times above are wall times on the machine named under Simulation time, one core a run and four for the flow, each made from a clean clone (`make loop`, `bench`, `ripple`, `model` and `flow` side by side). `make bench` at tt names dac_ring as missed, because `signoff sim` judges every row of a bench at the corner asked for, and the crossing row crossing_slow_cold_fine, which sign-off holds at ss_hot and -40 C, reads about 157 MHz at tt and -40 C against its 130.

Four planted faults are patches in tests/faults/ that signoff applies to a copy of the tree, the ring's two rebuilt there with `make layout`. Each must make its check fail.

| patch | slip | row that catches it |
|---|---|---|
| dac_bits_swapped.patch | the steering switches of coarse DAC legs 4 and 6 take each other's code bits | coarse_step (280 to 364 MHz against 20 in the CI run) |
| logic_dead_band.patch | the coarse loop's dead band is [-1, 1] counts instead of [-1, 1) | logic_bench |
| ring_contact_missing.patch | the via3 that lands the crossed feedback from stage 4 on stage 1's start switches is left out | lvs of signoff/ring.toml |
| ring_comp_cap_oversized.patch | the start compensation capacitor is drawn 6.6 um square (about 92 fF) instead of 3 um, in the schematic and the layout alike | ring_settling: 2.13, 2.44 and 3.01 % against 2 % in a hand run of the same faults check |
