# Logic bench

The logic bench runs `kapwake_logic` in Icarus under cocotb and closes both of its loops around the phase-domain model (`model/analog.py`), with each corner's fitted parameters from `tests/cases/model_CORNER.json`. The bench plays three parts. It drives REF on `clk`, it writes and reads the registers as a host would, and it stands in for the analog part of the loop: at every start edge it reads the codes that the logic drives, runs one burst of the model on them and presents the count and the early/late bit before the capture edge.

`tclsh tb/logic.tcl` builds the RTL, runs every case in one simulation, prints `failures = K` (the figure logic.failures) and a closing line such as `60 passed, 0 failed`, and then runs the reset test, which prints `unknown_outputs = K`. To run some cases only, give a regular expression, for example `KAPWAKE_LOGIC_CASE='^manual$' tclsh tb/logic.tcl`. The script exits non-zero only when a simulation can't be built or run, or stops before its summary. `tclsh tests/logic_bench_test.tcl` tests the script itself.

## Analog timing

REF runs at 40 % duty, the worst case for the early/late bit. Times are from the start edge, the REF rising edge after ARM rises.

| time | bench |
|---|---|
| -24 ns | ARM rises on a falling edge. count and early are cleared, as the phase generator clears the counter and the flop |
| 0 ns | The codes and `last` are read and the model runs one burst. The run window opens |
| 40 ns | The window closes |
| 41 ns | count takes its final value |
| 52 ns | early takes its final value |
| 56 ns | The logic captures on the falling edge |

At N = 2 ARM rises again on the capture edge, and the clear follows 1 ns later, so a capture on the wrong edge reads a cleared count. The burst's N passed to the model is the measured spacing of start edges, which sets the model's share of a code step and its droop over the sleep.

## Checks on every burst

These run in every case, so each case is also a test of the sequencer and the register read-back.

| check | rule |
|---|---|
| sequencer | PRESET rises one REF period before ARM, ARM is high for one period, PRESET falls on the capture edge unless N is 2 or 3, and start edges are N periods apart with the N taken at the previous capture |
| codes | coarse, fine and last change only on a capture edge while PRESET is high, and coarse and fine hold with enable 0. last is FCW - 1 at every start edge |
| read-back | CODE_COARSE, CODE_FINE and COUNT equal the outputs and the captured count, and STATUS shows locked, searching, error and calibration failed as expected. COUNT keeps its value while the next burst runs |
| band search | seven bursts at fine 256, starting at coarse 64 and moving by 32, 16 and so on in the direction of the count, ending on the last trial or one below |
| coarse loop | a count below FCW steps coarse up one code, a count above FCW + 1 steps it down, and inside the dead band coarse moves only at a fine end, by one code with fine moving back by exactly RATIO |
| fine loop | the step follows early (down when early or the count is FCW + 1). The gain is tracked exactly from each restart (acquisition after a search, restart gain after a handover, an FCW step or manual mode). It halves on each reversal and, with locked high before the capture, doubles on a step the same way after a run of two steps (three from 2 codes up), up to the restart gain. Every step of a code or more must match it |
| lock | the bench keeps its own count of the lock rule (rtl/README.md) from the counts, the early/late bits and the fine steps it sees, and its own sum of each run's movement from the gain, and locked must equal its prediction after every capture in the loop: risen after four settled bursts, fallen on a step that continues a run which has moved 8 codes (4 at FCW 15 and 16) and on a handover. Where locked rises, the last four bursts must be bang-bang steps of at most one code in the dead band with no three in a row the same way. locked rises only on a capture and is 0 after any count outside the dead band and in every mode but the loop |
| model copy | the Python copy of the logic in model/logic.py, which the model's cold-start and locked-burst runs use, gets the same register writes and the same count and early/late bit, and after every capture it must hold the same coarse code, fine code and locked as the RTL |

## Cases

| case | corners | what it does |
|---|---|---|
| registers | tt | reset values, read-back of every register, refused FCW, N and GAIN values, writes to read-only and unmapped addresses, and the sticky error bit with its write-one-to-clear |
| cold_start | all | FCW 15, 20 and 24 at N 2, 4 and 16: lock within 60 bursts, then 12 locked bursts whose average is within 0.25 % of FCW x REF |
| same_value | tt | same-value writes to every setting and a refused FCW write while locked leave the loop alone |
| one_count | all | FCW up one count during a run and down one count in the sleep: coarse moves by CPC at the capture, the fine loop restarts at the restart gain (4 and then 8 codes), no search, lock again |
| large_change | tt | FCW from 20 to 24 and to 15 reruns the band search |
| n_change | tt | at FCW 24 and 15, N to 16, 2, 3, 7, 16, 2 and 16, written in a run or in the sleep, while locked: the spacing changes at the next capture, the averages stay within 0.25 %, locked never falls, coarse holds and no fine step is larger than the restart step of 4 codes (the gain may double on the run that follows a change of droop) |
| manual | tt | manual codes reach the codes at a capture only, including a change written during a burst, and leaving manual mode warm-starts the loop without a search |
| lock_loss | all | the model's frequency jumps by -6 and then +10 coarse steps while locked: lock is lost within two bursts and regained within 100, with no search |
| fine_end | all | from a warm start near a fine end at N = 2, the model drifts at 60 % of the tracking slew (1/8 code a burst) until the fine code reaches 0 or 511 and hands over. locked is high on the capture before the handover and falls on the handover's capture, and it is low for at most 30 captures from there. The locked bursts before and after the handover each average within 0.25 % |
| calibration | all | the model's band is scaled so that FCW x REF is out of reach (FCW 24 at 0.8 of code 127, FCW 15 at 1.3 of code 0): calibration failed is set and locked stays 0, the band is restored and nothing changes until an accepted write or a new enable, then the loop locks |
| walk | all | a warm start 30 fine codes fast of the lock point at FCW = 24 with a restart gain of one code (GAIN = 0x39): all of the first 20 steps are one code down and locked stays 0 through them, then the loop locks |
| speed_step | all | at FCW 15 and 24 with N = 4, and at FCW 15 with N = 2, from lock, the ring's speed (the model's offset) steps by +0.4 %, -0.4 %, +1 % and -1 % in turn, 45 bursts apart. After each step, of the four-burst means ending at each of the 45 bursts (the first three take in bursts from before the step), at most 8 may be more than 0.25 % off FCW x 25 MHz while locked is high during the burst, locked as the capture before that burst set it. Within 30 bursts of the step a capture must set locked, and locked must then stay high with every later four-burst mean within 0.25 % |

Each burst of the model carries a frozen random frequency error (0.1 % rms at tt, an estimate), so single bursts can stray past 0.25 % while the loop is on target, and only averages are held to the tolerance, as in the specification's figure. Recovery after a lock loss gets 60 bursts, as cold start does. After a fast jump the coarse loop stops as soon as the count is FCW + 1, which leaves up to 1.5 counts (37 MHz at 600 MHz) for the fine loop to pull in. A single coarse step restarts the fine loop at the restart gain of 4 codes a burst, and a second coarse step in a row at 8 codes a burst.

## Results

From `tclsh tb/logic.tcl` on the model's parameters in tests/cases, which the model bench (`benches/model.tcl`) of a CI run wrote at each corner on the extracted ring (each file's generated_by names the run). Bursts are counted to the locked flag: at a cold start from the first burst of the band search, after a jump from the third burst after it (the first two are the ones that lose lock). The second column of each corner is the RTL before this rule (the gain only halving, locked held through a handover and through any run in the dead band), run on the same bench: there the bench's gain, lock and model-copy checks fail, as they must, and the figures below are measured all the same.

| figure | tt | tt, previous rule | ss_hot | ss_hot, previous rule | ff_cold | ff_cold, previous rule |
|---|---|---|---|---|---|---|
| cold start, bursts to locked (9 cases) | 18 to 20 | 18 to 20 | 21 | 21 | 21 | 21 |
| relock after -6 coarse steps | 11 | 11 | 13 | 13 | 10 | 10 |
| relock after +10 coarse steps | 25 | 25 | 27 | 27 | 20 | 22 |
| captures with locked low from a fine-end handover, bottom and top | 8, 7 | 0, 0 | 7, 6 | 0, 0 | 7, 9 | 0, 0 |
| worst of the 5 locked bursts after a fine-end handover, bottom and top | 0.091 %, 0.167 % | 0.312 %, 0.309 % | 0.078 %, 0.071 % | 0.249 %, 0.198 % | 0.190 %, 0.119 % | 0.553 %, 0.411 % |
| speed steps: most four-burst means off by more than 0.25 % while locked, of 12 steps (limit 8) | 8 | 45 | 8 | 45 | 8 | 44 |
| speed steps: most bursts to a lasting lock on target, of 12 steps (limit 30) | 16 | none in 45 | 17 | none in 45 | 15 | none in 45 |
| n_change at FCW 24 and 15 (tt): largest fine step in lock | 2 and 1 codes | 1 and 1 code | | | | |

Each speed step in detail: four-burst means off while locked, and bursts to a lasting lock on target, with this rule. `fell` marks a step on which locked fell.

| corner, setting | +0.4 % | -0.4 % | +1 % | -1 % |
|---|---|---|---|---|
| tt, FCW 15 N 4 | 3, 6 | 2, 6 | 7, 14, fell | 7, 15, fell |
| tt, FCW 24 N 4 | 4, 7 | 4, 7 | 8, 16, fell | 0, 9, fell |
| tt, FCW 15 N 2 | 3, 6 | 2, 6 | 7, 14, fell | 7, 15, fell |
| ss_hot, FCW 15 N 4 | 3, 6 | 4, 7 | 8, 13, fell | 7, 13, fell |
| ss_hot, FCW 24 N 4 | 3, 12, fell | 6, 14, fell | 7, 17, fell | 0, 13, fell |
| ss_hot, FCW 15 N 2 | 3, 6 | 4, 7 | 8, 13, fell | 7, 13, fell |
| ff_cold, FCW 15 N 4 | 3, 6 | 3, 7 | 8, 14, fell | 6, 13, fell |
| ff_cold, FCW 24 N 4 | 3, 5 | 0, 1 | 7, 15, fell | 0, 12, fell |
| ff_cold, FCW 15 N 2 | 3, 6 | 3, 7 | 8, 14, fell | 5, 12, fell |

The +1 % steps at FCW 24 (tt) and at FCW 15 (ss_hot and ff_cold) meet the limit of 8 means exactly. At FCW 24 the -1 % step, back to the ring's own speed from +1 %, took the count below the dead band on its first burst at every corner, so locked fell at once and no mean was off while locked. With the previous rule locked never fell on any of the 36 steps, the +1 % steps left means up to 0.97 % off while locked, and the worst stayed off for all 45 bursts.

Under the rule before the previous one, with lock taken after four bursts in the dead band at the tracking gain of 1/8 code, an earlier run of this bench took 24 to 29 bursts to lock at cold start at every corner, 18 to 32 to relock after -6 coarse steps and 26 to 39 after +10; with every coarse step of a walk restarting the fine loop at 4 codes a burst that relock took 51, 63 and 46 bursts. Restarting at the acquisition gain of 64 codes instead moved the count out of the dead band again, and the model's cold start at ff_cold went from 19 to 33 bursts.

All 60 cases pass (failures = 0, 367 171 checks), and the reset test reads unknown_outputs = 0. The run takes about 13 CPU-seconds. With tests/faults/logic_dead_band.patch applied, 35 cases fail (failures = 2288).
