# CI time

`bash .ci/run` on a clean clone of main, with CI=true and an empty HOME, beside shared/ as CI lays it out:

| Commit | Cores | Whole run | pytest alone | Tests |
|---|---|---|---|---|
| 6317e11 | 2 (`taskset -c 0,1` on the run) | 7 min 31 s | 202 s | 1005 passed, 2 xfailed |
| 8011bad | 8 | 4 min 59 s | 126 s | 1005 passed, 2 xfailed |
| 689bf45 | 2 (`taskset -c 0,1` on the run) | 8 min 37 s | 220 s | 1073 passed, 2 xfailed |

The 8-core run shared the machine with one test session on two of its cores, and the run of 689bf45 (the supply feed and the settle bench) with one short test session on the other six. Both runs end SIGNOFF OPEN on the rows of signoff/pending and exit with 0. The whole run holds to the 30 minutes on 2 cores that the plan allows until the wake and drive benches are in, and to the 20 minutes on 8 cores.

Every ngspice run holds one thread (`set num_threads=1` in its .spiceinit), because ngspice starts two by its own default whatever OMP_NUM_THREADS says, and on 2 cores the runs of the sizing and the tests then stalled each other (5ed8b84 had not finished pytest after 35 minutes on 2 cores). The whole sizing with its stress table runs once, in `make netlist`, and `make test` runs after the build, so that the tests read the built netlist and layout. pytest runs one worker a core (pytest-xdist, `-n $(nproc)`, each test module on one worker).
