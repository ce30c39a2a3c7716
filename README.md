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
| ring | spice/ring.sp | vreg | four pseudo-differential current-starved stages, start and preset switches, hold capacitors |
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

After reset, write FCW and N and then CTRL = 0x01. The band search runs for seven bursts (STATUS.searching), the fine loop acquires, and `locked` rises once four bursts in a row have the count in the dead band at the tracking gain. A write of FCW outside 15 to 24, of N outside 2 to 16, or to a read-only or unmapped address is refused and sets STATUS.error. Accepted FCW writes and manual codes take effect at the end of a burst. A one-count FCW change moves the coarse code by CPC and restarts the fine loop at the restart gain, and a larger one reruns the band search. A calibration that can't succeed sets STATUS bit 2, never reports lock, and is retried on the next accepted write or enable. Stored codes can be loaded through manual mode (CTRL = 0x03, then 0x01), which starts the loop warm without a search.

## Results

Every figure below comes from the SPICE schematics, with junction areas and estimated wire loads, or from the phase-domain model fed by them, through one `signoff run signoff/kapwake.toml` on a clean clone of this landing (the CI run); nothing is extracted from a layout yet. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 105 C, resistors and capacitors high) and ff_cold (1.89 V, -40 C, low). The jitter is an estimate from the impulse sensitivity function and .noise, not a measurement of random jitter.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| lowest frequency, coarse 0 | at most 375 MHz | 152.8 | 136.7 | 176.0 | dac_ring, schematic |
| highest frequency, coarse 127 | at least 600 MHz | 888.7 | 800.1 | 1016.7 | dac_ring, schematic |
| largest coarse step | at most 20 MHz | 10.82 | 10.36 | 12.30 | dac_ring, schematic |
| smallest coarse step, mean less 3 sigma of 20 samples | at least 0 MHz | 1.12 | | | dac_ring, schematic, mismatch |
| fine range | at least 60 MHz | 169.8 | 132.3 | 223.0 | dac_ring, schematic |
| last-edge movement under 30 mV of 10 MHz ripple | at most 60 ps | 18.0 | 17.9 | 15.8 | ripple, schematic |
| loop locked, last four bursts | 1 | 1 | 1 | 1 | loop, schematic |
| average burst frequency error | at most 0.25 % | 0.020 | 0.105 | 0.009 | loop, schematic |
| period error from the fourth cycle | at most 2 % | 0.91 | 1.14 | 1.08 | loop, schematic |
| random jitter of the last edge, estimate | at most 30 ps (stretch 20) | 26.0 | 23.7 | 28.5 | model, estimate from schematic benches |
| cold start, worst over FCW 15 to 24 and N 2 to 16 | at most 30 bursts | 18 | **59** | 19 | model, from schematic benches |
| tracking bandwidth over REF/N, worst over N | at most 0.1 | 0.030 | 0.022 | 0.023 | model, from schematic benches |
| model against transistors after FCW 23 to 24, worst burst | at most 20 % of the step | 9.8 | 10.6 | 9.2 | compare, model and schematic |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic, RTL in Icarus |
| share of a fine step in the next burst at N = 2 (L1) | at least 90 % | 97.5 | 94.0 | 92.2 | nextburst, schematic |
| decode margin at FCW = 17 | at least 0 ps | 1858 | 1761 | 1931 | counter, schematic |
| decode margin at ss, 1.71 V, -40 C | at least 0 ps | | 1716 | | counter, schematic |
| code 127 at ss, 1.71 V, -40 C | at least 600 MHz | | 724.9 | | dac_ring, schematic |
| coarse step, fine range at ss, 1.71 V, -40 C | at most 20 MHz, 80 to 130 MHz | | 8.65, 100.5 | | dac_ring, schematic |
| code 0 at ff, 1.71 V, 105 C | at most 330 MHz | | | 225.0 | dac_ring, schematic |
| coarse step, fine range at ff, 1.71 V, 105 C | at most 20 MHz, at least 60 MHz | | | 13.72, 251.5 | dac_ring, schematic |

The power and flow rows have no bench yet. Cold start misses at ss_hot. The model locks there by burst 20 at every FCW and N, but at FCW = 15 and N = 15 or 16 one four-burst mean near burst 57 reads +0.258 % against 0.25 %. Three terms add up at 375 MHz: the lock point's -31 ps (+0.08 %), a fine step of 0.12 % (the fine span at that code is 219 MHz in the CI run's dac_ring bench at ss_hot, wider than the frequency plan's, see band-margin in signoff/pending) and the bias noise that each burst carries. The droop that the model bench measured in the landing before read -911 /s at ss_hot from a burst just after a code step. It now comes from the same codes at N = 4 and N = 16, with the N = 16 burst judged against two N = 4 bursts around it because the regulator and bias drift by 0.1 to 0.25 % over the first microsecond, and reads -644, -595 and -760 /s in the CI run's model bench, but cold start at ss_hot stays at 59. Both rows stand in signoff/pending, which CI prints. The one-code share of the next-burst bench at ff_cold (92.2 %) moves by 3 to 6 points with the time step, and read 97.8 % on a 25 ps grid in a hand run of the same deck on the schematic.

The loop bench (benches/loop.tcl) finds preset codes from the LDO, bias, DAC and ring alone, then starts the closed loop warm through the registers with the fine code 8 steps (0.3 to 0.6 %) off, every analog block as transistors and the logic of rtl/ in Icarus through d_cosim, for 11 bursts at N = 4. REF comes through 100 ohm with 100 ps edges, every logic output drives its block through 300 ohm and clk_out drives 100 fF of MIM. The figures judge the last four bursts. In the same CI run the lock point (ring edge FCW against edge 0, less one REF period) was +0.4, -32.3 and +9.5 ps at tt, ss_hot and ff_cold, against 40 ps in the architecture's budget, and the output cycles lay at least 336 ps inside run. The model bench's open-loop burst gives -13.9, -31.2 and +1.2 ps for the same offset (P4).

### Other runs

These were made by hand with `signoff sim` on the schematic of this landing, outside CI. The loop runs used the logic before a second coarse step in a row restarted the fine loop at 8 codes a burst, which a warm start 8 fine codes off does not reach.

| run | result |
|---|---|
| `make loop N=2` at tt | locked, 0.032 % frequency error, 0.96 % period error, lock point -6.4 ps, 11.6 CPU-minutes |
| `make loop N=16` at tt | locked, 0.064 % frequency error, 0.93 % period error, lock point -18.0 ps, 18.0 CPU-minutes |
| loop at FCW = 15, ss, 1.71 V, -40 C (L3), on the design before the bias-noise change | locked, 0.096 % frequency error; the preset search now reaches code 0 there (about 100 MHz) |
| ripple with each path's share at tt (`make ripple`), on the schematic before the last DAC change and with the bench's earlier single pacing sine, whose total read 18.9 ps (18.0 ps in the CI run) | 4.2 ps through the ring, 7.0 ps through the references, 11.6 ps through the output buffer, against 28, 12 and 12 ps in the architecture's budget |
| every block's shortest bench at the six crossings | doc/crossings.rst: every row of the specification holds; the bias draws 30.8 uA against its 30 uA budget at ss, 1.71 V, 105 C with low passives |

### Simulation time

ngspice's own analysis time, summed over the logs of the CI run on 8 cores with eight benches at once. The counter deck prints no analysis time and the logic bench runs no ngspice, so their wall time stands in.

| bench | runs | CPU-minutes | architecture's budget |
|---|---|---|---|
| dac_ring | 3 corners, 20 mismatch samples, 2 crossings | 21.1 | 24 |
| nextburst | 3 | 5.8 | 5 |
| counter | 4 | 2.5 (wall time) | 5 |
| loop | 3 | 26.0 | 24 |
| model | 3 | 22.1 | 12 |
| compare | 3 | 16.5 | 21 |
| ripple | 3 | 16.4 | 12 |
| logic bench and reset test | 1 | 0.2 (wall time) | 2 |
| faults: coarse_step (dac_ring at 3 corners) and logic bench | 4 | 2.1 | 18 |
| total | | 112.7 | 150 |

The model bench takes 7 to 8 CPU-minutes a corner against 4, of which its seven open-loop bursts of the whole top at a truncation tolerance of 1 take four to five. The loop takes 7.7 to 9.6 a corner over 11 bursts. The whole .ci/run took about 18 minutes on 8 cores. The architecture's table also counts the power, quadrature, flow and ring benches and two more faults, about 30 CPU-minutes that are not built yet.

## Area

Device area from the netlists (`tclsh benches/area.tcl`): a MOS device counts W x (L + 0.58 um), a resistor its body, a MIM capacitor its plates. MIM sits between metal 3 and 4 over a block's own devices, so a block's footprint is the larger of the two. It is an estimate before any layout.

| block | silicon (um2) | MIM (um2) | footprint (um2) |
|---|---|---|---|
| ldo | 61545 | 60400 | 61545 |
| bias | 722 | 4500 | 4500 |
| dac | 7636 | 125 | 7636 |
| ring | 295 | 724 | 724 |
| phasegen | 80 | 0 | 80 |
| counter | 195 | 0 | 195 |
| sampler | 113 | 0 | 113 |
| outbuf | 30 | 0 | 30 |
| lsup (x7) | 21 | 0 | 21 |
| total | | | 74843 |

The IP's devices take about 0.075 mm2 against the architecture's 0.1 mm2. VREG's decoupling is 116 pF of MIM stacked over 480 pF of thin-oxide NMOS gate, where the first cut spent 0.3 mm2 on 600 pF of MIM (L5). Its gate area is 0.0576 mm2, but with the diffusion ends that the estimate adds the MOS capacitor counts 0.061 mm2, just over the 0.06 mm2 aimed at. The ripple row and the LDO bench's droop and rejection still hold with it.

## Building and testing

The project needs the `signoff` command of this machine's image, with ngspice 45, Icarus Verilog, Python 3.11 and the SKY130 PDK under `$PDK_ROOT`. signoff is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending. The model and the logic bench use NumPy, SciPy, pytest and cocotb at the versions pinned in requirements.txt, which `make venv` installs into build/venv.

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

Two planted faults are patches in tests/faults/ that signoff applies to a copy of the tree. Each must make its row fail.

| patch | slip | row that catches it |
|---|---|---|
| dac_bits_swapped.patch | the coarse DAC's drivers of bits 4 and 6 swap gates | coarse_step (325 to 422 MHz against 20 in the CI run); in one model bench run at tt it also moved the model's cold start from 18 bursts to 61 |
| logic_dead_band.patch | the coarse loop's dead band is [-1, 1] counts instead of [-1, 1) | logic_bench |
