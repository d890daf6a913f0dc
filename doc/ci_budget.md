# CI budget

CI must end within 60 minutes on the machine that runs it, which has 8 cores now and may have only
2 later. The budget is kept in CPU minutes, which do not depend on the core count. `.ci/run`
installs the Debian packages and then runs `make` and `make test` as a new user would, printing the
elapsed time of each step, and `make test` prints the time of each of its own.

## Measured

Both columns are one run of `.ci/run` on a clean clone of commit 7be03db (FA_X1, BENC and BSEL) with
an empty HOME and the shared files beside it, timed with `/usr/bin/time -v`: on all 8 cores, and
under `taskset -c 0,1`.

| step | 8 cores (min) | 2 cores (min) |
|---|---|---|
| Debian packages | 0.1 | 0.1 |
| `make`: Python environment and draw cells | 0.3 | 0.4 |
| `signoff extract` of the cells (RC and capacitance only) and of fa_1 and xor2_1 | 0.2 | 0.2 |
| characterise FA_X1, BENC and BSEL at tt and ss (`make char`) | 7.9 | 27.5 |
| kit cells beside the leaf cells (`make kit-point`) | 0.3 | 0.8 |
| pytest | 7.6 | 7.9 |
| signoff cells.toml, with its 3 fault copies | 2.7 | 3.7 |
| signoff corners.toml, with its 3 fault copies | 4.0 | 8.1 |
| whole run | 23.1 | 48.6 |
| whole run, CPU minutes | 103.5 | 90.8 |

Both runs are green and within 60 minutes. On 2 cores the characterisation took 3.5 times its
8-core time and the whole run 2.1 times, with 11.8 minutes left of the hour.

BSEL raised the 8-core run from 17.6 minutes (76.2 CPU minutes on 61524f4) to 23.1 minutes. Its
characterisation adds about 9 CPU minutes, and its swing bench walks the 1560 ordered pairs of its
40 legal input states. That bench took about 3.5 CPU minutes at tt, and the two sign-off runs
simulate it at six corners, which is most of the growth of both sign-off steps.

pytest holds tests/test_char_jobs.py, which characterises FA_X1 at tt twice at once (`--jobs 1` and
`--jobs 3`) and takes about 6 of its minutes and about 12 CPU minutes.

## The characterisation

`make char` was also timed on its own, after `make extract`, with the same command on 8 cores: on a
clean clone of each of the first two commits, and in the working tree for the third.

| commit | cells | CPU minutes | wall minutes | core use |
|---|---|---|---|---|
| 170409b | FA_X1, BENC | 49.5 | 8.5 | 585% |
| 61524f4 | FA_X1, BENC | 51.3 | 6.7 | 766% |
| 7be03db (the working tree just before the commit, which differs only in docs) | FA_X1, BENC, BSEL | 60.5 | 7.8 | 775% |

Its cost did not fall. The model subset saves about 10 CPU seconds a session. Sessions formed by
estimated cost keep the cores busy to the end, so the wall time fell by a fifth. The points did not
get cheaper or fewer: doc/characterisation_study.md found that no cheaper simulator setting keeps
every table entry within 1% of reltol 1e-4 and trtol 0.1 (in the study reltol 1e-3 took 26.2 CPU minutes
with every side state, against 46.6, but moved 2522 of 6272 slew entries by more than 1%), and
that every side-state rule it tried moved some slew entry by more than 1%, so every legal state is
filled. The plan's 40 CPU minutes for the leaf library and this change's aim of half of
170409b's cost are therefore not met, and `budget:characterise` stands in signoff/pending.

## Projection for the leaf library

The nine cells of the plan that have timing arcs are FA_X1, BENC, BSEL, CMP42, CMP42N, HA_X1,
INV_X1, INV_X4 and BUF_X2. The plan counts about 3.2 times the points of FA_X1 and BENC for all
nine, most of them in pass-transistor cells of BENC's cost class. At the measured 51.3 CPU minutes
for FA_X1 and BENC, the leaf library at tt and ss would take about 164 CPU minutes, against the
40 planned. BSEL, the first of the seven to be built, measured about 9 of those minutes, less than
the projection's share for it, because its 40 side-state arcs run on a netlist of fewer elements
than BENC's. This is an estimate from the plan's point count, not a measurement, and it stands in
signoff/pending as `budget:leaf-library`.

| step | planned CPU minutes | measured or projected |
|---|---|---|
| install, draw cells, extract | 3 | about 1 (wall on 8 cores) |
| characterise the leaf cells, tt and ss | 40 | 60.5 for three cells, about 164 projected for nine |
| kit cells at the datasheets' table point | 3 | 1.8 (106 CPU seconds, printed by `make kit-point`) |
| routed block | 10 | not built (`release:routed-block`) |
| macros, their extraction and characterisation | measured first | not built (`release:BOOTH4X4`, `release:BOOTH8X8`) |
| kit reference | 20 | not built (`release:kitref`) |
| tests, exhaustive and chain in Icarus | 5 | pytest about 7.6 wall minutes on 8 cores, of which about 12 CPU minutes are the jobs test |
| signoff cells.toml and corners.toml, with their fault copies | 40 | 6.7 wall minutes on 8 cores |
| signoff booth.toml, with its fault copies | measured first | not built (`release:booth.toml`) |
