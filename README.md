# kapwake

kapwake is the burst-mode forwarded-clock source for the transmit side of a chiplet die-to-die link on SKY130 at 1.8 V. It is a duty-cycled all-digital PLL after Drago et al., "A 200 uA Duty-Cycled PLL for Wireless Sensor Nodes in 65 nm CMOS" (IEEE JSSC, 2010), sections II and III. Every N reference cycles (REF = 25 MHz, N = 2 to 16) it presets its ring for one cycle, runs it for one cycle and sleeps for the rest. During the run the output carries exactly FCW cycles at FCW x 25 MHz (FCW = 15 to 24, 375 to 600 MHz). The codes stay in registers and the ring bias stays on two hold capacitors while it sleeps.

Two loops share one measurement. A ripple counter counts ring edges in the run window, and a subtractor with a dead band of [-1, 1) counts steers the 7-bit coarse bank. An early/late flop clocked by edge FCW steps the 9-bit fine bank bang-bang, with a gain that shifts from 64 codes in acquisition down to 1/8 code in tracking. At cold start a successive-approximation search sets the coarse code in seven bursts.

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
| DAC | spice/dac.sp | vreg | 7-bit coarse and 9-bit fine R/2R current DAC in res_high_po, 20 fine codes a coarse step |
| ring | spice/ring.sp, layout/ring.tcl | vreg | four pseudo-differential current-starved stages, start and preset switches, hold capacitors, the early/late flop's replica stage; drawn and extracted |
| phase generator | spice/phasegen.sp | vreg | REF buffer, run window, start and preset phases, the clear |
| counter | spice/counter.sp | vreg | 6-bit ripple counter, enable, arm and output gate retimed on falling ring edges |
| early/late flop | spice/sampler.sp | vreg | samples the run window on edge FCW through the replica path |
| output buffer | spice/outbuf.sp | vdd | level shifters and drivers for clk_out and run |
| level shifter | spice/lsup.sp | vdd | count and early/late bit up to the logic |
| logic | rtl/ | vdd | sequencer, band search, coarse and fine loops, lock detector, register block |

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

After reset, write FCW and N and then CTRL = 0x01. The band search runs for seven bursts (STATUS.searching), the fine loop acquires, and `locked` rises once four bursts in a row have the count in the dead band and fine steps of one code or less, with no three steps in a row the same way. The gain goes on halving to its tracking value of 1/8 code after that. A write of FCW outside 15 to 24, of N outside 2 to 16, or to a read-only or unmapped address is refused and sets STATUS.error. Accepted FCW writes and manual codes take effect at the end of a burst. A one-count FCW change moves the coarse code by CPC and restarts the fine loop at the restart gain, and a larger one reruns the band search. A calibration that can't succeed sets STATUS bit 2, never reports lock, and is retried on the next accepted write or enable. Stored codes can be loaded through manual mode (CTRL = 0x03, then 0x01), which starts the loop warm without a search.

## Results

The ring is drawn in Magic (layout/ring.tcl) and every bench that uses it simulates the netlist that signoff extracts from that layout, with capacitance only. The other blocks are SPICE schematics with junction areas and estimated wire loads. Every figure below comes from the CI run of this landing on a clean clone (`signoff run` of signoff/kapwake.toml and signoff/ring.toml), or from the phase-domain model fed by those benches in the same run. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, resistors and capacitors high) and ff_cold (1.89 V, -40 C, low). The jitter is an estimate from the impulse sensitivity function and .noise, not a measurement of random jitter.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest frequency, coarse 0 | at most 375 MHz | 208.5 | 185.9 | 244.3 | dac_ring, extracted ring |
| highest frequency, coarse 127 | at least 600 MHz | 864.3 | 787.8 | 969.9 | dac_ring, extracted ring |
| largest coarse step | at most 20 MHz | 13.40 | 12.75 | 14.77 | dac_ring, extracted ring |
| smallest coarse step, mean less 3 sigma of 20 samples | at least 0 MHz | 0.56 | | | dac_ring, extracted ring, mismatch |
| fine range | at least 60 MHz | 185.7 | 142.6 | 244.4 | dac_ring, extracted ring |
| ring alone, period error from the fourth cycle at 600 MHz | at most 2 % | 0.067 | 0.195 | 0.091 | ring_start, extracted ring (signoff/ring.toml) |
| last-edge movement under 30 mV of 10 MHz ripple | at most 60 ps | 22.4 | 26.8 | 17.0 | ripple, extracted ring |
| loop locked, last four bursts | 1 | 1 | 1 | 1 | loop, extracted ring |
| average burst frequency error | at most 0.25 % | 0.198 | 0.098 | 0.016 | loop, extracted ring |
| period error from the fourth cycle | at most 2 % | 0.92 | 0.86 | 0.82 | loop, extracted ring |
| random jitter of the last edge, estimate | at most 30 ps (stretch 20) | 25.4 | 23.8 | 26.7 | model, estimate from benches on the extracted ring |
| cold start, worst over FCW 15 to 24 and N 2 to 16 | at most 30 bursts | 19 | 19 | 20 | model, from benches on the extracted ring |
| tracking bandwidth over REF/N, worst over N | at most 0.1 | 0.025 | 0.034 | 0.035 | model, from benches on the extracted ring |
| model against transistors after FCW 23 to 24, worst burst | at most 20 % of the step | **23.6** | 5.9 | 13.2 | compare, model and extracted ring |
| quadrature spacing error, 3 sigma about the mean of 20 samples | stretch, within 2 deg | **-49.9 to +66.4** | | | quadrature, extracted ring, mismatch |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic, RTL in Icarus |
| share of a fine step in the next burst at N = 2 (L1) | at least 90 % | 115.8 | 115.9 | 108.6 | nextburst, extracted ring |
| decode margin at FCW = 17 | at least 0 ps | 1858 | 1761 | 1931 | counter, schematic |
| decode margin at ss, 1.71 V, -40 C | at least 0 ps | | 1716 | | counter, schematic |
| code 127 at ss, 1.71 V, -40 C | at least 600 MHz | | 701.1 | | dac_ring, extracted ring |
| coarse step, fine range at ss, 1.71 V, -40 C | at most 20 MHz, 80 to 130 MHz | | 11.14, 85.2 | | dac_ring, extracted ring |
| code 0 at ff, 1.71 V, 105 C | at most 330 MHz | | | 316.6 | dac_ring, extracted ring |
| coarse step, fine range at ff, 1.71 V, 105 C | at most 20 MHz, at least 60 MHz | | | 15.70, 294.3 | dac_ring, extracted ring |

The power and flow rows have no bench yet. The compare row misses at tt: at coarse 35 and fine 250 the transistor loop ran at 580.3 MHz and the model at 574.4 MHz, an offset of 1 % in the model's tuning curve against the top at that code, where the schematic ring read 9.8 % of the step. The quadrature stretch row misses because the start switch sits in the loop between stage 4 and stage 1 and puts a fixed error of about 11 degrees on two of the four spacings. A fine step overshoots into the next burst at N = 2 (116 % at tt) since the DAC's output copy was tripled for the drawn ring. The row asks for at least 90 %, and the model takes the measured share. Every open item stands in signoff/pending, which CI prints.

The loop bench (benches/loop.tcl) finds preset codes from the LDO, bias, DAC and ring alone, then starts the closed loop warm through the registers with the fine code 8 steps off, every analog block as transistors and the logic of rtl/ in Icarus through d_cosim, for 11 bursts at N = 4. REF comes through 100 ohm with 100 ps edges, every logic output drives its block through 300 ohm and clk_out drives 100 fF of MIM. The figures judge the last four bursts. Its lock point (ring edge FCW against edge 0, less one REF period) read -67.0, -44.6 and -2.4 ps at tt, ss_hot and ff_cold, against 40 ps in the architecture's budget. The model bench's open-loop bursts at fixed codes read +0.8, +1.8 and -6.1 ps for the same offset, so the replica in the ring cell matches the start path (P1). The loop's figure carries the regulator and bias drift after the operating point: at fixed codes the ring drifts up by 0.23 % over the first 1.3 us at tt, and the loop follows it a code every two bursts behind.

### Other runs

These were made by hand with `signoff sim` on the schematic ring of the landing before the ring was drawn, outside CI, and have not been rerun on the extracted ring. The loop runs used the logic before a second coarse step in a row restarted the fine loop at 8 codes a burst, which a warm start 8 fine codes off does not reach.

| run | result |
|---|---|
| `make loop N=2` at tt | locked, 0.032 % frequency error, 0.96 % period error, lock point -6.4 ps, 11.6 CPU-minutes |
| `make loop N=16` at tt | locked, 0.064 % frequency error, 0.93 % period error, lock point -18.0 ps, 18.0 CPU-minutes |
| loop at FCW = 15, ss, 1.71 V, -40 C (L3), on the design before the bias-noise change | locked, 0.096 % frequency error; the preset search now reaches code 0 there (about 100 MHz) |
| ripple with each path's share at tt (`make ripple`), on the schematic before the last DAC change and with the bench's earlier single pacing sine, whose total read 18.9 ps (18.0 ps in the CI run) | 4.2 ps through the ring, 7.0 ps through the references, 11.6 ps through the output buffer, against 28, 12 and 12 ps in the architecture's budget |
| every block's shortest bench at the six crossings | doc/crossings.rst: every row of the specification holds; the bias draws 30.8 uA against its 30 uA budget at ss, 1.71 V, 105 C with low passives |

### Simulation time

ngspice's own analysis time, summed over the logs of the CI run of this landing on a clean clone, on 8 cores with eight benches at once. The counter deck prints no analysis time and the logic bench runs no ngspice, so their wall time stands in.

| bench | runs | CPU-minutes | architecture's budget |
|---|---|---|---|
| dac_ring | 3 corners, 20 mismatch samples, 2 crossings | 36.0 | 24 |
| nextburst | 3 | 8.6 | 5 |
| counter | 4 | 2.5 (wall time) | 5 |
| loop | 3 | 34.9 | 24 |
| model | 3 | 36.7 | 12 |
| compare | 3 | 29.1 | 21 |
| ripple | 3 | 19.5 | 12 |
| quadrature | 20 mismatch samples | 1.9 | 6 |
| logic bench and reset test | 1 | 0.2 (wall time) | 2 |
| faults: coarse_step (dac_ring at 3 corners) and logic bench | 4 | 4.5 | 18 |
| signoff/ring.toml: ring_start at 3 corners and the circuit fault | 6 | 2.4 | 4 |
| total | | 176.3 | 150 |

The run is over its 150 CPU-minutes, and the whole .ci/run took 28.7 minutes on 8 cores. Half of dac_ring's time, and 1.5 to 2.3 minutes of each model and compare run, go to DC sweeps of the DAC codes on the LDO: the LDO's three-stage loop never converges by plain Newton iteration, even between two sweep points with the same code, so ngspice falls back to gmin stepping at every point (68 s of an 80 s dac_ring run at tt; 0.8 s with vreg from a source in a scratch deck). In scratch runs of the LDO and bias alone this happens under the HSPICE compatibility of signoff's start-up file (ngbehavior=hsa, and hs alone) and not under ngbehavior=a, which points at the next fix. The extracted ring and the replica stage double the cost of each step. The model bench's seven open-loop bursts of the whole top take 5 to 6 minutes a corner, and the loop 10 to 13 over 11 bursts. This stands in signoff/pending as cpu-budget.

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

The first drawn ring ran at 0.55 of its schematic at equal current, and its top end at ss_hot fell near 620 MHz. The stage sources, switching pairs, latch, bias diodes and replica were doubled and the DAC's output copy tripled, the dummy switches became one-sided, and a 20 fF capacitor from run to vp returns the charge that the larger sources' gates give up at the start (doc/design_failures.rst, "The drawn ring"). The RTL's defaults are unchanged: the DAC still gives 20 fine codes a coarse step, and a count is about four coarse steps near 600 MHz on the extracted ring (25 MHz against an average step of 5.2 MHz at tt, 656 MHz over 127 codes in the CI run's dac_ring).

## Area

Device area from the netlists (`tclsh benches/area.tcl`): a MOS device counts W x (L + 0.58 um), a resistor its body, a MIM capacitor its plates. MIM sits between metal 3 and 4 over a block's own devices, so a block's footprint is the larger of the two. It is an estimate before layout, except for the ring, whose row is its drawn cell.

| block | silicon (um2) | MIM (um2) | footprint (um2) |
|---|---|---|---|
| ldo | 61545 | 60400 | 61545 |
| bias | 722 | 4500 | 4500 |
| dac | 7719 | 125 | 7719 |
| ring, drawn cell (devices 665, MIM 733) | | | 6319 |
| phasegen | 80 | 0 | 80 |
| counter | 195 | 0 | 195 |
| sampler | 44 | 9 | 44 |
| outbuf | 30 | 0 | 30 |
| lsup (x7) | 21 | 0 | 21 |
| total | | | 80452 |

The IP takes about 0.080 mm2 against the architecture's 0.1 mm2, with the ring as drawn and the other blocks as device estimates. VREG's decoupling is 116 pF of MIM stacked over 480 pF of thin-oxide NMOS gate, where the first cut spent 0.3 mm2 on 600 pF of MIM (L5). Its gate area is 0.0576 mm2, but with the diffusion ends that the estimate adds the MOS capacitor counts 0.061 mm2, just over the 0.06 mm2 aimed at. The ripple row and the LDO bench's droop and rejection still hold with it.

## Building and testing

The project needs the `signoff` command of this machine's image, with ngspice 45, Icarus Verilog, Magic, Python 3.11 and the SKY130 PDK under `$PDK_ROOT`. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending. The model and the logic bench use NumPy, SciPy, pytest and cocotb at the versions pinned in requirements.txt, which `make venv` installs into build/venv.

The tests, then the whole sign-off of each configuration, as CI runs them:

    make ci

| target | what it runs |
|---|---|
| `make test` | unit tests of the logic, the measurement scripts and the model |
| `make loop CORNER=tt FCW=24 N=4` | the closed loop on transistors at one corner |
| `make bench CORNER=ss_hot` | the block benches at one corner (`BENCH=dac_ring` picks one) |
| `make ripple CORNER=tt` | the ripple bench with each path's share |
| `make model CORNER=tt` | the model bench and the compare bench at one corner |
| `make logic` | the logic bench and the reset test |
| `make crossings` | every block's shortest bench at the six crossings of benches/crossings.toml, outside CI |

`make loop BEHAVIOURAL="ring dac"` runs the loop with those blocks as their stand-ins in benches/behavioural, which served the bring-up (doc/bring_up.rst). A wrong CORNER, FCW or N stops with the values allowed.

Four planted faults are patches in tests/faults/ that signoff applies to a copy of the tree, the ring's two rebuilt there with `make layout`. Each must make its check fail.

| patch | slip | row that catches it |
|---|---|---|
| dac_bits_swapped.patch | the coarse DAC's drivers of bits 4 and 6 swap gates | coarse_step (325 to 422 MHz against 20 in the CI run); in one model bench run at tt it also moved the model's cold start from 18 bursts to 61 |
| logic_dead_band.patch | the coarse loop's dead band is [-1, 1] counts instead of [-1, 1) | logic_bench |
| ring_contact_missing.patch | the via3 that lands the crossed feedback from stage 4 on stage 1's start switches is left out | lvs of signoff/ring.toml |
| ring_comp_cap_oversized.patch | the start compensation capacitor is drawn 6.6 um square (about 92 fF) instead of 3 um, in the schematic and the layout alike | ring_settling: 2.13, 2.44 and 3.01 % against 2 % in a hand run of the same faults check |
