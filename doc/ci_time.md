# CI time

`bash .ci/run` on a clean clone of main, with CI=true and an empty HOME, beside shared/ as CI lays it out:

| Commit | Cores | Whole run | pytest alone | Tests |
|---|---|---|---|---|
| 6317e11 | 2 (`taskset -c 0,1` on the run) | 7 min 31 s | 202 s | 1005 passed, 2 xfailed |
| 8011bad | 8 | 4 min 59 s | 126 s | 1005 passed, 2 xfailed |
| 689bf45 | 2 (`taskset -c 0,1` on the run) | 8 min 37 s | 220 s | 1073 passed, 2 xfailed |

The 8-core run shared the machine with one test session on two of its cores, and the run of 689bf45 (the supply feed and the settle bench) with one short test session on the other six. Both runs end SIGNOFF OPEN on the rows of signoff/pending and exit with 0. The whole run holds to the 30 minutes on 2 cores that the plan allows until the wake and drive benches are in, and to the 20 minutes on 8 cores.

Every ngspice run holds one thread (`set num_threads=1` in its .spiceinit), because ngspice starts two by its own default whatever OMP_NUM_THREADS says, and on 2 cores the runs of the sizing and the tests then stalled each other (5ed8b84 had not finished pytest after 35 minutes on 2 cores). The whole sizing with its stress table runs once, in `make netlist`, and `make test` runs after the build, so that the tests read the built netlist and layout. pytest runs one worker a core (pytest-xdist, `-n $(nproc)`, each test module on one worker).

## Wake bench

The wake bench runs six ngspice decks at every point of its rows (3 corners and 30 mismatch samples). Each deck was timed alone on one core (`taskset`, `/usr/bin/time`) on the extraction at ss, from the run folders of `signoff sim signoff/uwb_driver.toml wake` on the working tree of the wake bench:

| Run | Simulated | CPU |
|---|---|---|
| final, -20 dBm | 40 ns at 2.5 ps | 6.6 s |
| final, -5 dBm | 40 ns at 2.5 ps | 5.7 s |
| wake, -20 dBm | 43.02 ns at 2.5 ps | 6.0 s |
| wake, -5 dBm, with the disable and every device's nets saved | 56.02 ns at 2.5 ps | 10.0 s |
| cold ramp | 21 us at 10 ns | 1.2 s |
| wake from cold, -20 dBm | 43.02 ns at 2.5 ps | 7.0 s |

Every run stays under the 40 s of one core that the plan allows for a wake run, and one point takes about 37 s. The final-value runs were timed after they grew from 20 to 40 ns, the others at 20 ns. The 33 points of t_wake, vds_wake and mc_t_wake take about 20 CPU-minutes, which made the spec check of a whole `signoff run` take 155 s on 8 cores.
