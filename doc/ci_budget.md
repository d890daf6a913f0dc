# CI budget

CI must end within 60 minutes on the 8-core machine, and within 120 minutes on a machine with only
2 cores. `.ci/run` installs the Debian packages and then runs `make` and `make test` as a new user
would, printing the elapsed time of each step, and `make test` prints the time of each of its own.
The table keeps the measured minutes of the steps that exist so far, from two runs of `.ci/run` on
a clean clone of commit c3b185a with an empty HOME and the shared files beside it: one on all 8
cores and one under `taskset -c 0,1`.

| step | planned, 8 cores | measured, 8 cores | measured, 2 cores |
|---|---|---|---|
| Debian packages | | 0.1 | 0.1 |
| `make`: Python environment (venv, pip install) and draw cells | 3 (with extraction) | 0.3 | 0.3 |
| pytest | 2 (with the Icarus checks) | 0.1 | 0.1 |
| signoff cells.toml, with its 2 fault copies | 15 | 1.7 | 2.5 |
| signoff corners.toml, with its 2 fault copies | not planned | 2.0 | 5.7 |
| whole run | 60 | 4.1 | 8.7 |

Sign-off runs on the RC extraction of each cell, and the logic check and the fault copies take most
of its time. The corner configuration repeats every check of cells.toml at four corners, so its
logic check costs twice as much.

These steps of the plan are not built yet, and have no measurement:

| step | planned minutes on 8 cores | pending row |
|---|---|---|
| characterise leaf cells, tt and ss | 8 | `release:char` |
| routed block | 4 | `release:routed-block` |
| macros, their extraction and characterisation | measured first | `release:BOOTH4X4`, `release:BOOTH8X8` |
| kit reference | 5 | `release:kitref` |
| exhaustive and chain checks in Icarus | within the 2 of pytest | `release:bench-exhaustive` |
| signoff booth.toml, with its fault copies | measured first | `release:booth.toml` |
