# CI time

`bash .ci/run` on a clean clone of main, with CI=true and an empty HOME, beside shared/ as CI lays it out:

| Commit | Cores | Whole run | pytest alone | Tests |
|---|---|---|---|---|
| 6317e11 | 2 (`taskset -c 0,1` on the run) | 7 min 31 s | 202 s | 1005 passed, 2 xfailed |
| 8011bad | 8 | 4 min 59 s | 126 s | 1005 passed, 2 xfailed |
| 689bf45 | 2 (`taskset -c 0,1` on the run) | 8 min 37 s | 220 s | 1073 passed, 2 xfailed |
| 28c98f7 | 2 (`taskset -c 0,1` on the run) | 34 min 34 s | 407 s | 1184 passed, 3 xfailed |
| 67ba4e8 | 8 | 17 min 56 s | 272 s | 1190 passed, 3 xfailed |
| 29f635f | 2 (`taskset -c 0,1` on the run) | 36 min 46 s | 437 s | 1229 passed, 4 xfailed |
| 29f635f | 6 (`taskset -c 2-7` on the run) | 19 min 55 s | 297 s | 1229 passed, 4 xfailed |

The 8-core run shared the machine with one test session on two of its cores, and the run of 689bf45 (the supply feed and the settle bench) with one short test session on the other six. The run of 28c98f7 (the wake window, the wake bench over 33 points and four faults) shared the machine with light work on the other six cores. Every run ends SIGNOFF OPEN on the rows of signoff/pending and exits with 0. The run of 28c98f7 took 1088 s in the spec check and 307 s in the faults check, and misses the project's budget of 30 minutes on 2 cores by 4 min 34 s (`miss:ci:two_core_time`), within the 60 minutes of the specification. The two runs of 29f635f (the copy for each window gate, the sp_window bench and the supply bench's state with en_bias alone) ran at the same time, one on cores 0 and 1 and one on the other six; the 2-core run took 1180 s in the spec check and 320 s in the faults check, and misses the budget by 6 min 46 s.

Every ngspice run holds one thread (`set num_threads=1` in its .spiceinit), because ngspice starts two by its own default whatever OMP_NUM_THREADS says, and on 2 cores the runs of the sizing and the tests then stalled each other (5ed8b84 had not finished pytest after 35 minutes on 2 cores). The whole sizing with its stress table runs once, in `make netlist`, and `make test` runs after the build, so that the tests read the built netlist and layout. pytest runs one worker a core (pytest-xdist, `-n $(nproc)`, each test module on one worker).

## Wake bench

The wake bench runs six ngspice decks at every point of its rows (3 corners and 30 mismatch samples). One point at ss on the extraction of the wake window took 65.2 s of one core (`taskset`, `/usr/bin/time` on `python3 -m bucsize.wake benches/wake.sp` with a header from `bucsize.wake.header_file`, on the tree of 28c98f7), against 37 s before the window. The decks took about 14 s (final-value run at -20 dBm), 10 s (wake at -20 dBm), 12 s (final-value run at -5 dBm), 15 s (wake at -5 dBm with the disable and every device's nets saved), 2 s (cold ramp) and 12 s (wake from cold), read from the times at which their run folders were written, so every run stays under the 40 s of one core that the plan allows for a wake run. The 33 points take about 36 CPU-minutes, which is most of the spec check's 1088 s on 2 cores.
