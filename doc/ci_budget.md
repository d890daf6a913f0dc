# CI budget

CI must end within 60 minutes on the machine that runs it, which has 8 cores now and may have only
2 later. The budget is kept in CPU minutes, with each step's measured core use, and it has two
bounds: a whole run takes at most 200 CPU minutes, so that a 2-core machine still lands it, and at
most 50 minutes on 8 cores. `.ci/run` installs the Debian packages and then runs `make` and
`make test` as a new user would. It prints the wall time and the user and system CPU time of each
of its steps and of the whole run, and `make` prints the wall time, CPU time and core use of each
of its own steps (from the shell's `times`, read by .ci/cpu.awk).

## Measured

Both runs are `.ci/run` on a clean clone of commit a2eade6 (FA_X1, BENC and BSEL) with an empty HOME
and the shared files beside it, timed with `/usr/bin/time -v`: on all 8 cores, and under
`taskset -c 0,1`. The CPU minutes and core use are those of the 8-core run, as each step printed
them.

| step | CPU minutes | core use on 8 cores | wall minutes on 8 cores | wall minutes on 2 cores |
|---|---|---|---|---|
| Debian packages and the tool check | 0.1 | 1.0 | 0.1 | 0.1 |
| `make`: Python environment and draw cells | 0.3 | 1.0 | 0.3 | 0.2 |
| `signoff extract` of the cells (RC and capacitance only) and of fa_1 and xor2_1 | 0.3 | 2.0 | 0.1 | 0.1 |
| characterise FA_X1, BENC and BSEL at tt and ss (`make char`) | 56.7 | 7.9 | 7.2 | 26.5 |
| kit cells beside the leaf cells (`make kit-point`) | 1.6 | 6.8 | 0.2 | 1.0 |
| pytest | 2.5 | 1.2 | 2.0 | 2.7 |
| `signoff run signoff/corners.toml`, with its 3 fault copies | 14.9 | 4.8 | 3.1 | 12.3 |
| whole run | 76.2 | 5.8 | 13.0 | 42.8 |

The 2-core run used 81.6 CPU minutes and reached 1.9 cores. Its characterisation took 52.9 of them
and its sign-off 23.3, against 14.9 on 8 cores. Both runs are green, and both bounds hold: 76.2 of
the 200 CPU minutes, and 13.0 of the 50 minutes on 8 cores. On 2 cores the run took 42.8 minutes,
with 17.2 minutes left of the hour.

The clean clone of 9bd0074 had taken 1556 s and 119.5 CPU minutes on 8 cores. Two changes make up
most of the difference. Sign-off runs once, on signoff/corners.toml, which includes
signoff/cells.toml, where it ran both files before and so repeated every check at tt and ss. The
jobs test (tests/test_char_jobs.py) characterises a two-input NAND of the library's devices twice,
in 8 to 11 CPU seconds of ngspice in the runs seen here, where it characterised FA_X1 twice in about
12 CPU minutes. pytest now
runs mostly on one core, so it gains little from more cores.

## Run to run

The same code measured again took far more CPU time. Two later runs of `.ci/run` on clean clones of
3a3e584, which differs from a2eade6 only in documents and signoff/pending, ran the same 17,360
characterisation transients as the first and took about 30% more CPU time for them. Their wall
times grew alike, so a CPU second on this machine is worth less when the host under it is busy.

| run | commit | cores | wall minutes | CPU minutes | characterise (CPU minutes) | sign-off (CPU minutes) |
|---|---|---|---|---|---|---|
| the 8-core run above | a2eade6 | 8 | 13.0 | 76.2 | 56.7 | 14.9 |
| the 2-core run above | a2eade6 | 2 (`taskset -c 0,1`) | 42.8 | 81.6 | 52.9 | 23.3 |
| a later run | 3a3e584 | 8 | 18.2 | 103.5 | 74.0 | 23.2 |
| a later run, timed with `/usr/bin/time -v` | 3a3e584 | 8 | 18.3 | 102.7 | 72.5 | 23.6 |
| with the row bench, timed with `/usr/bin/time -v` | d5f1049 | 8 | 21.2 | 112.3 | 76.8 | 25.3 |
| BENC and BSEL redrawn, timed with `/usr/bin/time -v` | 6a362a2 | 8 | 21.8 | 115.8 | 79.4 | 26.3 |
| with the NEG line bench, timed with `/usr/bin/time -v` | 59968de | 8 | 24.7 | 121.4 | 75.9 | 31.6 |
| the same, under `taskset -c 0,1` | 59968de | 2 | 52.5 | 99.5 | 67.3 | 19.1 |

Every run stays within both of the plan's bounds. This release's target of at most 95 CPU minutes
(aim 85) for the three built cells held in the first run only, and `budget:cpu-minutes` stands in
signoff/pending with these figures. The run of d5f1049 adds the row bench (2.9 CPU minutes) and the
row slice's tests, and its characterisation took 76.8 CPU minutes for the same transients as
a2eade6's 56.7.

## Against the plan's budget

| step | planned CPU minutes | planned core use | planned wall minutes on 8 cores | measured CPU minutes |
|---|---|---|---|---|
| install, draw cells, extract | 3 | about 2 | 1.5 | 0.7 |
| characterise the leaf cells, tt and ss | 100 | 7.5 | 13 | 56.7 for three of the nine cells |
| kit cells at the datasheets' table point | 2 | about 6 | 0.5 | 1.6 |
| row slice bench | 3 | 2 | 1.5 | 1.9 on a quiet host, 2.9 in the CI run of d5f1049 |
| routed block | 10 | about 2 | 5 | not built (`release:routed-block`) |
| macros, their extraction and characterisation | 30 | measured first | 8 | not built (`release:BOOTH4X4`, `release:BOOTH8X8`) |
| kit reference | 10 | about 2 | 5 | the macros' not built (`release:kitref`); the kit row is outside CI |
| tests, exhaustive and chain in Icarus | 5 | about 1.5 | 3.5 | 2.5 (pytest alone) |
| signoff corners.toml, with its fault copies | 30 | about 3 | 10 | 14.9 |
| signoff booth.toml, with its fault copies | measured first | | | not built (`release:booth.toml`) |

## The row slice

`make row` runs in CI, inside `make test` before pytest: the row bench on our RC-extracted row at tt
and ss, one ngspice session a corner side by side, and OpenSTA on the library's Liberty.
`make kitrow` runs the kit row through OpenROAD-flow-scripts, extracts it, and runs it through the
same bench and OpenSTA, and it runs our row's bench once more at trtol 0.1. CI does not run it,
because the kit does not change between landings, and its figures are committed in
flow/kitref/row_record.json. The 8-core figures are those of `make row kitrow row-study` on a clean
clone of 99a6884, on a quiet host, as each step printed them, and the 2-core ones of
`taskset -c 0,1 make row kitrow NUM_CORES=2` on a clean clone of d5f1049.

| step | command | CPU minutes | core use on 8 cores | wall minutes on 8 cores | wall minutes on 2 cores |
|---|---|---|---|---|---|
| row bench, our row at tt and ss | `make row` | 1.9 | 1.9 | 1.0 | 1.5 |
| row timing in OpenSTA | `make row` | under 0.1 | 0.8 | under 0.1 | under 0.1 |
| OpenROAD-flow-scripts on the kit row, at most 4 cores | `make kitrow` | 3.6 | 1.2 | 3.1 | 3.1 |
| pin metal, schematic, `signoff extract` and summary | `make kitrow` | 0.2 | 1.0 | 0.2 | 0.2 |
| row bench, the kit row at tt and ss | `make kitrow` | 18.9 | 1.9 | 9.8 | 8.3 |
| row timing of the kit row in OpenSTA | `make kitrow` | under 0.1 | 0.9 | under 0.1 | under 0.1 |
| row bench, our row at trtol 0.1 | `make kitrow` | 9.4 | 2.0 | 4.8 | 3.8 |

In the CI run of d5f1049 on 8 cores the row bench took 2.9 CPU minutes and 1.5 minutes, on a host
that also made the characterisation take 76.8 CPU minutes. Each row's sessions run at 2 cores at
most, so a 2-core machine runs the row bench in about the same time, and the 2-core run of the kit
row's bench was shorter than the 8-core one, on a quieter host. `make row kitrow` took 17.4 minutes
on 2 cores, and its record held the same figures as the committed one, run names and CPU times
aside. The kit row's netlist holds 446 transistors and 4498 resistors and takes ten times our row's
CPU time a corner.

## The row redraw

BENC and BSEL were redrawn for the row (BENC from 44 to 54 devices, BSEL from 23 to 25), and `make
test` gained the NEG line bench before pytest. Both runs are `.ci/run` on a clean clone of 59968de
with an empty HOME, timed with `/usr/bin/time -v`: on all 8 cores, and under `taskset -c 0,1`. The
CPU minutes and core use are those of the 8-core run, as each step printed them.

| step | CPU minutes | core use on 8 cores | wall minutes on 8 cores | wall minutes on 2 cores |
|---|---|---|---|---|
| Debian packages, the tool check, the Python environment and draw cells | 0.4 | 1.0 | 0.4 | 0.5 |
| `signoff extract` of the cells and of fa_1 and xor2_1 | 0.3 | 2.1 | 0.1 | 0.2 |
| characterise FA_X1, BENC and BSEL at tt and ss | 75.9 | 6.6 | 11.5 | 33.8 |
| kit cells beside the leaf cells (`make kit-point`) | 2.4 | 5.8 | 0.4 | 1.0 |
| row bench and row timing (`make row`) | 2.6 | 2.0 | 1.3 | 1.4 |
| NEG line bench (`make neg`), eight runs side by side | 4.3 | 6.0 | 0.7 | 2.1 |
| pytest | 3.9 | 1.2 | 3.4 | 3.1 |
| `signoff run signoff/corners.toml`, with its 3 fault copies | 31.6 | 4.6 | 6.8 | 10.4 |
| whole run | 121.4 | 4.9 | 24.7 | 52.5 |

Both bounds hold on 8 cores: 121.4 of the 200 CPU minutes, and 24.7 of the 50 minutes. On 2 cores
the run took 52.5 minutes and 99.5 CPU minutes at 1.9 cores, with 7.5 minutes left of the hour, and
its characterisation took 67.3 CPU minutes and its sign-off 19.1. A clean clone of 6a362a2, the
same cells without the NEG line bench in CI, took 115.8 CPU minutes and 21.8 minutes on 8 cores,
with 79.4 CPU minutes of characterisation, because that step's CPU time moves with the host's load
(see the run-to-run table). This release's target of at most 95 CPU minutes is not met
(`budget:cpu-minutes` in signoff/pending).

## Projection for the leaf library

The nine cells of the plan that have timing arcs are FA_X1, BENC, BSEL, CMP42, CMP42N, HA_X1,
INV_X1, INV_X4 and BUF_X2. The plan counts about 3.2 times the points of FA_X1 and BENC for all
nine, most of them in pass-transistor cells of BENC's cost class. At the 51.3 CPU minutes that
FA_X1 and BENC took on a clean clone of 61524f4, the leaf library at tt and ss would take about 164
CPU minutes, against the plan's 100. With the plan's 93 CPU minutes for every other step, a run
would then take about 257 CPU minutes, past the bound of 200, and about 135 minutes on a 2-core
machine at 1.9 cores. This is an estimate from the plan's point count, not a measurement, and it
stands in signoff/pending as `budget:leaf-library`. The compressors' side-state screen is the
plan's answer for the largest share of it.

## The characterisation

`make char` was also timed on its own, after `make extract`, with the same command on 8 cores: on a
clean clone of each of the first two commits, and in the working tree for the third. The fourth row
is the characterisation step of the clean-clone run above.

| commit | cells | CPU minutes | wall minutes | core use |
|---|---|---|---|---|
| 170409b | FA_X1, BENC | 49.5 | 8.5 | 585% |
| 61524f4 | FA_X1, BENC | 51.3 | 6.7 | 766% |
| 7be03db (the working tree just before the commit, which differs only in docs) | FA_X1, BENC, BSEL | 60.5 | 7.8 | 775% |
| a2eade6 | FA_X1, BENC, BSEL | 56.7 | 7.2 | 789% |

doc/characterisation_study.md found that no cheaper simulator setting keeps every table entry
within 1% of reltol 1e-4 and trtol 0.1 (reltol 1e-3 took 26.2 CPU minutes with every side state,
against 46.6, but moved 2522 of 6272 slew entries by more than 1%), and that every side-state rule
it tried on FA_X1 and BENC moved some slew entry by more than 1%, so every legal state is filled.
