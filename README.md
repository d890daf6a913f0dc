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

The remaining cells of the plan are listed under `release:` in `signoff/pending` until they are built.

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
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | package tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and CI budget |
