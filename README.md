# jetboothtile

jetboothtile is a standard-cell library for the SKY130 process (sky130A) and, in later releases, a
generator that tiles its cells into a radix-4 Booth partial-product and 4:2 reduction macro. Every
cell is double height: two 2.72 um rows merged about a shared VPWR rail, with VGND on both outer
rails, on the library's own site `jbtdbl` (0.46 by 5.44 um). The layouts are drawn by a Python
package on klayout.db, with its own PCells, and use only `sky130_fd_pr__nfet_01v8_lvt` and
`sky130_fd_pr__pfet_01v8` at L = 0.15 um.

## Cells

| cell | function | inputs | outputs | width |
|---|---|---|---|---|
| FA_X1 | full adder, static mirror adder with output inverters | A, B, CIN | SUM, COUT | 14 sites (6.44 um) |
| BENC | radix-4 Booth encoder, pass-transistor XNORs and buffered outputs | B2, B1, B0 | NEG, X, X2, Z, ZN | 23 sites (10.58 um) |
| TAP | nwell tie to VPWR and substrate tie to VGND | | | 2 sites (0.92 um) |

BENC follows the extended truth table of the radix-4 Booth encoder in CNTFET (its Table 2):

| B2 B1 B0 | NEG | X | X2 | Z | ZN |
|---|---|---|---|---|---|
| 000 | 0 | 0 | 0 | 0 | 1 |
| 001, 010 | 0 | 1 | 0 | 1 | 0 |
| 011 | 0 | 0 | 1 | 1 | 0 |
| 100 | 1 | 0 | 1 | 1 | 0 |
| 101, 110 | 1 | 1 | 0 | 1 | 0 |
| 111 | 1 | 0 | 0 | 0 | 1 |

Each logic cell has a datasheet in doc/cells/ (FA_X1.md, BENC.md) with its pins, area, delays,
energy, leakage and swing at tt and ss beside its nearest kit cell. The remaining cells of the plan
are listed under `release:` in `signoff/pending` until they are built.

Every logic cell has the supply pins VPWR, VGND, VPB (nwell) and VNB (substrate). Logic cells hold
no taps, so a row needs a TAP at least every 15 um.

## The template

| item | value |
|---|---|
| site | `jbtdbl`, 0.46 by 5.44 um, CLASS CORE, SYMMETRY X Y, defined in lef/jetboothtile.lef |
| rails | met1, 0.48 um wide, on y = 0 (VGND), 2.72 (VPWR) and 5.44 (VGND), over li1 rails |
| nwell | one region from y = 1.305 to 4.135 um, holding both pfet rows |
| pins | li1, each with an access point on the 0.34 um track grid (0.17 + 0.34 k in x and y) |
| devices | nfet_01v8_lvt 0.42 to 0.68 um wide, pfet_01v8 0.42 to 0.975 um, gate pitch 0.68 um |
| routing | li1 and met1 inside a cell; met2 and above are free for the router |

## Set-up

A new machine needs these before the two commands below:

| need | used by |
|---|---|
| Debian packages `make`, `python3` (3.11 or newer) with `python3-venv`, `patch`, `rsync` and `git` | `make`, and sign-off's fault copies (`patch`, `git`) |
| the flow's tools on PATH: `signoff` (the sign-off command, described below), `magic`, `netgen`, `ngspice`, `klayout`, `iverilog` and `yosys` | sign-off, which fails a check whose tool is missing |
| `PDK_ROOT` naming the folder that holds sky130A | `.ci/run`, which stops without it |
| access to PyPI on the first `make` | the Python environment |

Nothing else is installed by hand, and HOME may be empty. On first use `make` creates the
project's Python environment in build/venv from `python3` on PATH, installs the package and its
test tools there (klayout and pytest, from pyproject.toml), says so in one line, and uses it from
then on. A change to pyproject.toml installs again into the same environment. You can name
another interpreter with `make BASE_PYTHON=python3.13`, or another folder with `VENV=`.

```
make          # draw every cell: build/cells/CELL.gds and build/lef/jetboothtile.lef
make test     # package tests, then sign-off of the library at its corners
```

`.ci/run` installs the Debian packages, checks the tools and then runs exactly these two
commands. `make lef` copies the drawn LEF over the committed lef/jetboothtile.lef after a layout
change.

From the shell the package is `jetboothtile`, in build/venv/bin once `make` has run (put that
folder on PATH, or activate the environment with `. build/venv/bin/activate`):

```
jetboothtile cells --out build/cells             # every cell, with progress cell by cell
jetboothtile cells --cell TAP --out build/cells  # one cell
```

An unknown cell or a folder that cannot be written stops the command with a one-line error before
anything is written.

## Characterisation

`jetboothtile char` characterises every logic cell in ngspice on the netlist that `signoff extract`
writes (build/extracted/CELL.spice, with RC parasitics), with the kit's combined models, and writes
one Liberty library for each corner. The committed libraries are lib/jetboothtile__tt_025C_1v80.lib
and lib/jetboothtile__ss_100C_1v60.lib. The same run writes each Verilog model with a specify block
taken from the tt library (build/verilog/CELL.v), which `make lib` copies over cells/CELL.v.

```
make char       # extract the cells, then characterise them at tt and ss into build/lib
make lib        # copy the new Liberty and models over the committed ones after a change
jetboothtile char --corners tt --cell FA_X1 --jobs 4   # one cell at one corner
```

| figure | how it is measured |
|---|---|
| delay | 50% of the input to 50% of the output |
| slew | the plain 20% to 80% time, with slew_derate_from_library 1.0 |
| input waveform | a straight ramp from 0 to 100% in s / 0.6 for an index slew s |
| index | the kit's seven slews (0.01 to 1.5 ns) by the kit fa_1's seven loads (0.5 to 157 fF) |
| side state | the slowest legal one of each arc and output edge, found in two passes |
| pin capacitance | charge drawn through the pin over the swing, the largest of its side states |
| internal energy | supply energy of a rise and a fall, less leakage and the load's C V squared |
| leakage | one operating point for every legal input state |

The two passes work as follows. Every side state that sensitises an arc is first simulated at two
table points, the smallest slew and load and the largest. The whole table is then filled for the
slowest state of each arc and output edge, and for every state within 5% of it at either point, and
each table entry is the slowest of those states there. A non-unate pin gets one timing group for
each sense, as in the kit. Each transient is a pulse on one pin with only the measured output
loaded, so one run gives both edges. Runs are grouped into ngspice sessions of 100 to 300 points,
each with one thread and seed 1, spread over the usable cores (`--jobs` sets the count). The
command prints each finished session with the points done of the points planned, and stops with a
one-line error on a missing netlist, an ngspice error, a point that ends early or an output that
has not settled.

Sign-off checks the libraries against its own ngspice runs (the liberty and arcs checks of
signoff/cells.toml), and the rebuilt check holds the committed libraries and models equal to those
that `make test` builds again. The package tests compare one FA_X1 table point with a deck written
by hand (tests/cases/hand_edge_fa_x1.sp) and its energy with the supply energy less C V squared.
`make kit-point` characterises one arc of the kit's sky130_fd_sc_hd__fa_1, extracted the same way,
and sets it beside the kit's own tt Liberty.

## Benches and datasheets

The swing bench (benches/swing.sp, written by `make swing`) walks every logic cell through every
ordered pair of its input states and prints the worst high minus low level of its inner nodes and
of its outputs, which sign-off judges at every corner. benches/README.md describes it.

The datasheets in doc/cells/ are generated from the sign-off reports, the committed Liberty, the
swing bench and the kit point. After `make test` you can write them again with:

```
build/venv/bin/python -m jetboothtile.datasheet
```

## Sign-off

The project's sign-off is the installed `signoff` command (`signoff help` explains it); the project
needs it and does not re-implement any of its checks. `signoff/cells.toml` configures the leaf
library at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) from the locked limits in
signoff/cells.limits.toml, and `signoff/corners.toml` adds ss at -40 C, 1.60 V and ff at -40 C,
1.95 V. `make test` runs both.

Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed
only on items listed in `signoff/pending`, which holds every figure not yet met and a row for every
part of the plan not yet built; CI prints it at the end.

## Repository

| path | holds |
|---|---|
| jetboothtile/ | the package: technology, PCells, template, LEF writer, one module per cell, command line |
| cells/ | hand-written schematics (CELL.spice) and Verilog models (CELL.v) |
| lef/ | the library LEF, generated from the layouts |
| lib/ | the Liberty libraries at tt and ss, generated by `jetboothtile char` |
| benches/ | the swing bench deck and its level script |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | package tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, CI budget and the cell datasheets (doc/cells/) |
