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
| FA_X1 | full adder, static mirror adder with output inverters | A, B, CIN | SUM, COUT | 10 sites (4.60 um) |
| BENC | radix-4 Booth encoder, pass-transistor XNORs and buffered outputs | B2, B1, B0 | NEG, X, X2, Z, ZN | 22 sites (10.12 um) |
| BSEL | partial-product select, PP = Z & ((X & A \| X2 & AM) ^ NEG): AOI22 select, pass exclusive-or with local NEG inverters, Z transmission gate, output inverter | A, AM, X, X2, Z, ZN, NEG | PP | 12 sites (5.52 um) |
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

BSEL's legal inputs are `(Z ^ ZN) & !(X & X2) & (!Z | X | X2)`: BENC makes Z from X and X2, so in
the array Z lags them and X or X2 may be high while Z is still low. Sign-off and the characteriser
step Z with ZN, and X with X2, because neither pin of such a pair can move alone inside the legal
set. With X and X2 both low the AOI22's two series pfets hold the select node high, and with Z low
a pfet gated by Z holds the node behind the Z gate at VPWR, so no node floats and no two devices
fight in any legal state. NEG drives only gates: two local inverters give the pass exclusive-or
both polarities of NEG, so a select change draws no charge from the row's NEG line. A BSEL whose A and AM are tied low gives Z & NEG, the row's negation
correction bit.

Each logic cell has a datasheet in doc/cells/ (FA_X1.md, BENC.md, BSEL.md) with its pins, area, delays,
energy and leakage at tt and ss, its swing at all four sign-off corners, and a comparison with its
nearest kit cell in which both
are characterised on capacitance-only netlists. The remaining cells of the plan are listed under
`release:` in `signoff/pending` until they are built.

Every logic cell has the supply pins VPWR, VGND, VPB (nwell) and VNB (substrate). Logic cells hold
no taps, so a row needs a TAP at least every 15 um.

## The template

| item | value |
|---|---|
| site | `jbtdbl`, 0.46 by 5.44 um, CLASS CORE, SYMMETRY X Y, defined in lef/jetboothtile.lef |
| rails | met1, 0.48 um wide, on y = 0 (VGND), 2.72 (VPWR) and 5.44 (VGND), over li1 rails |
| nwell | one region from y = 1.305 to 4.135 um, holding both pfet rows |
| pins | li1, each with an access point on the 0.34 um track grid (0.17 + 0.34 k in x and y) |
| devices | nfet_01v8_lvt 0.42 to 0.68 um wide, pfet_01v8 0.42 to 0.975 um |
| contacted gate pitch | 0.48 um with the two gate pads side by side in one row, 0.43 um with them staggered in the low and high rows |
| stacked gate pitch | 0.36 um between gates with no contact between them, 0.42 um where either has a pad in that half |
| pad rows | low 0.955, mid 1.19 and high 1.425 um from the VGND rail, mirrored in the upper half, the same in every cell |
| pad row limits | a low-row pad allows an nfet of at most 0.445 um, a high-row pad a pfet of at most 0.74 um; the mid row allows every width |
| cell edge | outermost gate at least 0.495 um from a side, diffusion at least 0.135 um |
| routing | li1 and met1 inside a cell; met2 and above are free for the router |

Gates sit on a device grid of the template's own: you give `Cell.island` the first gate's x and
the gate to gate pitches, and only pins keep to the 0.34 um track grid. An output that must cross
the pad rows on li1 is placed 0.34 um from its only padded gate, and a buffer's second finger is
tied to the first with a poly bridge under the output. The template refuses every value in the
table one grid step under its limit (tests/test_template.py), and when a cell is finished it checks
that the net names of its sources, drains, gates and pins agree with the drawn poly, li1 and met1
wiring.

The cells were redrawn on this template from the first one, which placed every gate on a 0.68 um
pitch. BENC's two pass XNORs keep that pitch. Each of their four local nets (B1, the steering
input, its inverse and the XNOR output) crosses the mid pad row on li1 between two gate pads, which
needs li.3's 0.17 um on both sides of the strip, so 0.68 um between the gates. BENC's devices (0.62
and 0.96 um) fit only the mid pad row, and no routing of the XNORs on the dense pitches was found.
BENC also lost the inverter and NOR that made z_n from x_n and qn; z_n is now the inverse of z_p,
which is the same function with four fewer devices. When BENC was redrawn for the row (below) it
grew to 22 sites, past the template's aim of 17 (`study:template:BENC-sites` in signoff/pending).

| cell | template | sites | area (um2) | over kit cell | CELL.area_um2 | CELL.wiring_fF | worst delay at tt (ns) | rise plus fall energy at tt (fJ) |
|---|---|---|---|---|---|---|---|---|
| FA_X1 | first (run P) | 14 | 35.03 | 1.75 (fa_1) | 35.034 | 12.644 | 0.3561 | 64.24 |
| FA_X1 | dense (run Q) | 10 | 25.02 | 1.25 (fa_1) | 25.024 | 10.600 | 0.3452 | 61.78 |
| BENC | first (run P) | 23 | 57.56 | 6.57 (xor2_1) | 57.555 | 26.539 | 0.5594 | 226.64 |
| BENC | dense (run Q) | 18 | 45.04 | 5.14 (xor2_1) | 45.043 | 19.516 | 0.4701 | 186.02 |

The delay is the slowest arc and the energy the largest arc at the datasheets' table point (input
slew 0.0531 ns, load 8.85 fF) in the tt Liberty. Both runs booked a step's whole energy under every
output that it moved, before the characteriser shared it among them, so their energies are not
comparable with the current datasheets. Runs:

| run | what was run | on |
|---|---|---|
| P | `signoff run signoff/cells.toml --only lvs,pex`, and the committed lib/jetboothtile__tt_025C_1v80.lib | a clone of cea4541 |
| Q | `signoff run signoff/cells.toml` (verdict SIGNOFF OPEN, on routed and the unbuilt cells' swing rows), and lib/jetboothtile__tt_025C_1v80.lib from `make lib` | 4cf065b |

## Redrawn for the row

BENC and BSEL were redrawn from where the row study (doc/row_study.md) showed the time going. In
BSEL, NEG now drives only gates: a local inverter makes `neg_n` and a second one `neg_local`, and
the pi pair takes its sources from those two nodes, so a select change no longer discharges the
cell's inner nodes into the row's NEG line. The exclusive-or forms `pick = sel_n ^ NEG`, so one
output inverter follows the Z gate where two did, and a pfet gated by Z holds `gated` at VPWR while Z
is low. The AOI22's nfets, the steering pair and the pi pair are 0.62/0.96 um. BSEL stays at 12
sites: its upper half holds the output inverter, the Z gate and hold pfet, the pi pair and both NEG
inverters on one run of p diffusion, and its lower half the AOI22 and the exclusive-or's
transmission gate, whose gates come down on the NEG inverters' poly. pick crosses the VPWR rail on
a poly jumper (`Cell.jumper`), a poly line between a pad in each half with no gate on it, which
the template keeps 0.075 um from every diffusion it passes. BENC keeps its topology with 0.62/0.96
um pass devices, two-finger B0 and B2 inverters, a two-finger x2_n stack and three-finger X and X2
buffers, in 22 sites.

| figure at tt | before | now | kit row | now over kit row |
|---|---|---|---|---|
| worst B to PP on the row bench | 813.9 ps | 664.9 ps | 852.3 ps | 0.78 |
| worst A to PP on the row bench | 513.5 ps | 407.3 ps | 525.9 ps | 0.77 |
| X2 at BENC's output, worst step | 436 ps | 351 ps | | |
| X2 to PP through BSEL, worst step | 378 ps | 314 ps | | |
| energy a step | 459 fJ | 469 fJ | 633 fJ | 0.74 |
| cells of the row | 345.3 um2 | 355.3 um2 | 356.6 um2 | 1.00 |

At ss the worst B to PP delay is 972.9 ps against the kit row's 1273.6 ps (0.76). The bar of 0.8
times the kit row is met at both corners, and the plan's aim of 0.6 is not
(`study:row-slice:target` in signoff/pending). The worst step is still 101 to 100 under A = 0x55, an
X to X2 swap, and the time still goes to x_n (charged from the B0 inverter through a pass pfet) and
to pick (charged from `neg_local` through the pi pfet). "Before" is the row slice study as committed
at cbebd12, and "now" and the kit row are the row slice study (doc/row_study.md) of runs on 6a362a2.

## Set-up

A new machine needs these before the two commands below:

| need | used by |
|---|---|
| Debian packages `make`, `python3` (3.11 or newer) with `python3-venv`, `patch`, `rsync` and `git` | `make`, and sign-off's fault copies (`patch`, `git`) |
| the flow's tools on PATH: `signoff` (the sign-off command, described below), `magic`, `netgen`, `ngspice`, `klayout`, `iverilog`, `yosys` and `sta` (OpenSTA) | sign-off, which fails a check whose tool is missing, and the row bench's timing |
| OpenROAD-flow-scripts in `FLOW_HOME`, and `openroad` on PATH | `make kitrow` only, which CI does not run |
| `PDK_ROOT` naming the folder that holds sky130A | `.ci/run`, which stops without it |
| access to PyPI on the first `make` | the Python environment |

Nothing else is installed by hand, and HOME may be empty. On first use `make` creates the
project's Python environment in build/venv from `python3` on PATH, installs the package and its
test tools there (klayout and pytest, from pyproject.toml), says so in one line, and uses it from
then on. A change to pyproject.toml installs again into the same environment. You can name
another interpreter with `make BASE_PYTHON=python3.13`, or another folder with `VENV=`.

```
make          # draw every cell: build/cells/CELL.gds and build/lef/jetboothtile.lef
make test     # package tests and the row bench, then sign-off of the library at its corners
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
writes (build/extracted/CELL.spice, with RC parasitics), and writes one Liberty library for each
corner. The models are a subset of the kit's combined library that the run writes into
build/char/models/ from the files under PDK_ROOT: the corner's parameters, the global models and
exactly the devices that the netlists use. Loading it takes about 0.2 s where the combined library
takes about 9 s, and tests/test_subset.py holds a transient of each of the four devices that the
library's and the kit's cells use equal to the last printed digit between the two at all four
corners. A device that the kit's models file does not define stops the run. The committed
libraries are lib/jetboothtile__tt_025C_1v80.lib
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
| side state | the legal ones that can give the largest figure of each arc and output edge, found in two passes |
| pin capacitance | charge drawn through the pin over the swing, the largest of its side states |
| internal energy | supply energy of a rise and a fall, less leakage and the load's C V squared, shared equally among the outputs that the input step moves |
| leakage | one operating point for every legal input state |

The two passes work as follows. Every transient is one ramp of the pin from the operating point of
its side state, with only the measured output loaded, so it gives one output edge. A cell with a
`LEGAL` expression (BSEL) has pins that cannot step alone inside its legal set: where neither of
two pins may move alone and both moving together joins two legal states, they ramp together, as
sign-off simulates them, and the arc is written under the pin whose step it is. A pin that gets no arc to any output, alone or with one partner, stops the characterisation. Every side state
that sensitises an arc is first screened with a rising and a falling ramp at three table points:
the smallest slew and load, the centre of the table and the largest. The whole table is then filled
for the states that each arc and output edge needs. `NEAR_SLOWEST` in jetboothtile/char/characterise.py
can drop a state that the screen shows apart: with a share set, a state is filled only when its
delay or energy share lies within that share of the largest at any screen point, or its slew does at
the smallest or centre point (at the largest load the output stage sets the slew, and every state
ties there). For FA_X1 and BENC every share that doc/characterisation_study.md tried moved some slew
entry by more than 1%, so every legal side state is filled. A fill ramp is held for 0.2 ns plus
twice the longest settling time that the screen measured for the filled states of its edge, scaled
by the load, so that their energies share one window, and its largest internal time step is a tenth
of that hold. The simulator runs at reltol 1e-4 and trtol 0.1, because the study found no cheaper
setting that keeps every table entry within 1%. A non-unate pin gets one timing group for
each sense, as in the kit. At every table point the figures come from those filled states as
follows.

| figure | taken from |
|---|---|
| delay | the slowest state |
| slew | the largest over the states, so a near tie in delay between two states cannot make it jump |
| energy | the largest share over the states, for each sense, and the larger sense under the pin's one `internal_power` group |
| pin capacitance | the largest charge over every screened state of the pin, at the smallest slew and load |

A step that moves several outputs is booked once: its energy, measured with the table's output
loaded, is divided by the number of outputs that the step moves, and each of them carries that
share. A power tool that adds the internal power of every output that switches therefore counts
the step once. FA_X1's A step with B high and CIN low moves SUM and COUT, so each carries half of
it, and a BENC step of B2 with B1 and B0 low moves four outputs, so each carries a quarter. The
kit's fa_1 Liberty books such a step the same way: its SUM rise and COUT fall energies from A
agree to 0.01% at tt. The tables carry no `when` condition, so a table that merges steps moving
different numbers of outputs keeps the larger share, and a power tool that adds the outputs then
counts the steps that move more of them more than once. FA_X1's SUM tables from A, B and CIN are
such tables: each merges steps that move SUM alone with steps that move COUT too. Internal power
groups with a `when` condition for each side state would book every step exactly, and the
characteriser does not write them yet (a listed miss in tests/test_char.py). An input step that
moves no output is not booked, as the Liberty has no internal power on input pins.

Each phase's points are grouped into 128 ngspice sessions of about equal estimated cost, whatever
the number of cores: a fill point costs the time steps that the screen took for its state and
input direction, times the netlist's count of devices and parasitics. Each session runs with one
thread and seed 1, the costliest start first, and `--jobs` sets how many run at a time (the usable
cores by default). Because the grouping depends on counts alone, the Liberty is byte-identical for
any `--jobs`. tests/test_char_jobs.py holds this on a two-input NAND of the library's devices at tt,
characterised with `--jobs 1` and `--jobs 3` into 12 sessions a phase so that points share a
session as they do in a library run: both runs must write the same session decks and the same
Liberty bytes. The
command prints each finished session with the points done of the points planned, and stops with a
one-line error on a missing netlist, an ngspice error, a point that ends early or an output that
has not settled.

Sign-off checks the libraries against its own ngspice runs (the liberty and arcs checks of
signoff/cells.toml), and the rebuilt check holds the committed libraries and models equal to those
that `make test` builds again. The package tests compare one FA_X1 table point with a deck written
by hand (tests/cases/hand_edge_fa_x1.sp), and its energy share, times the two outputs that share
it, with the deck's supply energy less C V squared.
`make kit-point` characterises the kit's nearest cells beside the leaf cells (see Benches and
datasheets).

### Accuracy

The Liberty's accuracy is its distance from a converged run. The characterisation study
(doc/characterisation_study.md, section Converged comparison) runs 18 table entries of FA_X1, BENC
and BSEL at tt and ss, every side state of each, at the characteriser's setting and at reltol 1e-7,
trtol 0.003 and a largest step of 0.5 ps. Tightening further to reltol 1e-8, trtol 0.001 and 0.2 ps
moves no figure by as much as 0.1%. At the characteriser's setting every delay and slew of the 18
entries equals the committed Liberty's. The largest differences from the converged run (run 61c391a,
2026-12-21 00:50 UTC) are the library's stated accuracy:

| figure | largest difference | entry |
|---|---|---|
| delay | 0.73 ps (0.40%) | BENC ss, B0 to X fall, 0.65 ns slew, 0.5 fF |
| delay near zero | 0.54 ps on 1.83 ps (29.5%) | BENC tt, B0 to X fall, 1.5 ns slew, 3.4 fF, where X falls inside the input ramp |
| slew | 1.05 ps (2.6%) | BENC ss, B0 to X fall, 0.65 ns slew, 0.5 fF |
| slew at a large load | 3.8 ps (0.15%) | FA_X1 ss, CIN to COUT rise, 1.5 ns slew, 156.6 fF |
| internal energy | 5.2% (0.15 fJ) | FA_X1 ss, B to COUT rise, 1.5 ns slew, 156.6 fF, where about 3 fJ is left of 400 fJ once C V squared is taken off |

Every slew of the 18 entries comes out larger at the characteriser's setting than converged. Away
from the largest loads the energy lies within 0.7%.

## Benches and datasheets

The swing bench (benches/swing.sp, written by `make swing`) walks every logic cell through every
ordered pair of its input states and prints the worst high minus low level of its inner nodes and
of its outputs, which sign-off judges at every corner. benches/README.md describes it.

The drive bench (benches/drive.sp, run by `make drive` on the extracted BSEL) drives the A and AM
lines of four BSELs through 5 kohm, or directly, swaps X and X2 of all four at once and writes the
X to PP and X2 to PP delays at tt and ss to build/bench/drive.json. BSEL's A and AM drive only
gates, so the two sources should give the same delays, and BSEL's datasheet shows both.

The NEG line bench (`make neg`, jetboothtile/neg.py, on the extracted BSEL) puts ten BSELs on one
NEG line, a met3 ladder of the row's segments driven by a two-finger inverter of BENC's buffer
sizes, holds A high, AM low and Z high, and swaps X and X2 of all ten together and back, with NEG
held low and then high. The same runs with NEG from an ideal source at every cell give the
reference. It writes each corner's worst PP delay from each source, the driven line's excess over
the ideal one and the largest bump on NEG at the far end to build/bench/neg.json, and fails where
the excess passes 5% or the bump reaches 10% of the supply. BSEL's NEG drives only gates, so the two
sources should agree. CI runs it inside `make test`, before pytest, with its eight ngspice runs side
by side. tests/test_neg_agreement.py holds the ideal source's delay within 3% of BSEL's slowest X or
X2 to PP arc in the Liberty at the same slew and load, which sign-off simulates again, and holds the
driven line to the limits. On the cells of 6a362a2 (`make neg`):

| corner | PP delay, ideal NEG | PP delay, driven NEG | excess | NEG bump | Liberty X or X2 to PP |
|---|---|---|---|---|---|
| tt | 400.2 ps | 400.7 ps | +0.1% | 57.2 mV (3.2% of VDD) | 400.3 ps |
| ss | 615.8 ps | 617.8 ps | +0.3% | 50.4 mV (3.2% of VDD) | 615.9 ps |

The design review's schematic probe of the same case (section "Row redraw of BENC and BSEL") saw
the driven line within 1% and a bump of 51.6 mV at ss. The cell as first drawn, whose pi nfet took its source
from NEG, gave 597 ps against 383 ps and a 479 mV bump there (design review B2).

The row bench (`make row`) runs the first stage of the BOOTH8X8 front end in ngspice: one extracted
BENC drives the five select lines of the nine BSELs of a partial-product row and its correction BSEL,
with each select line a met3 ladder of one 5.52 um segment a column and 8.85 fF on every PP. One
session a corner, at tt and ss, walks every ordered pair of multiplier digits under A patterns that
move every PP that the pair can move, then steps A with each non-zero digit fixed (99 steps of 3 ns).
The bench fails on any PP or CORR that is not within 10% of the supply of the Booth function's level
at the end of a step. It writes the worst B to PP and A to PP delays, 50% to 50%, with the step that
gave each, and the supply energy a step, to build/row/ours.json, and OpenSTA's worst paths on the
library's Liberty, with the select lines as SPEF, to build/row/sta_ours.json:

```
build/venv/bin/python -m jetboothtile.row bench --style rc --out build/row/ours.json
build/venv/bin/python -m jetboothtile.row sta --out build/row/sta_ours.json
```

`make kitrow` builds the same row function from sky130_fd_sc_hd with OpenROAD-flow-scripts
(flow/kitref/, from $FLOW_HOME: Yosys and ABC, placement, repair against a 0.6 ns virtual clock with
no port buffers, routing), extracts its routed GDS with RC through signoff/kitrow.toml, runs it
through the same bench and through OpenSTA with the flow's OpenRCX parasitics, runs our row's bench
once more at the characteriser's trtol of 0.1, and keeps those figures in flow/kitref/row_record.json, which you commit, because CI does not run the flow. It takes
about 18 minutes on 8 cores. doc/row_study.md sets both rows side by side, and `make row-study`
writes it again from `make row` and the record. tests/test_row_agreement.py holds each row's bench
and OpenSTA figures for the worst B to PP delay within 15% of each other, and tests/test_row_hand.py
holds one step's energy and delay to a deck written by hand (tests/cases/hand_row_step.sp).

Each datasheet sets its cell beside the nearest kit cell: FA_X1 beside sky130_fd_sc_hd__fa_1, and
BENC and BSEL beside sky130_fd_sc_hd__xor2_1. `make kit-point` characterises both cells of each pair with the
characteriser's own ngspice sessions at the datasheets' table point, at tt and ss, and writes
build/kit/kit_point.json. Every side state of every arc is simulated at that point and at the
smallest slew and load, with the same single ramps as the library's own characterisation. Each arc
and output edge keeps the delay of its slowest side state and the largest slew over its side states,
and each pin and output the largest rise plus fall energy share over its side states. The
leakage (the mean over the legal states) and the input capacitance (at the smallest slew and load)
are taken as in the Liberty.

Both netlists of a pair must have the same extraction style, and the command stops on a pair whose
netlists differ. `signoff extract` writes the kit's cells with capacitance only, so the leaf cells
are extracted once more in that style through signoff/compare.toml, which only `signoff extract`
reads. `make extract` keeps those netlists in build/extracted_c, and the RC ones that the
characterisation reads in build/extracted. The datasheets name the style, and show the
kit's own Liberty figure beside each pair as context only, because another flow characterised it.
The comparison is reported, not gated.

Sign-off does not simulate the kit cells, so two tests hold how the characteriser treats them.
tests/test_kit_point.py holds fa_1's CIN to COUT delays and slews at tt within 10% of the kit's
Liberty (its rise and fall slews, 10.5% and 12.8% over, are listed misses), and tests/test_kit_hand.py holds the energy of each edge
of that arc within 5% of the supply integral less C V squared of a deck written by hand
(tests/cases/hand_energy_fa_1.sp).

The datasheets in doc/cells/ are generated from the report of `signoff run signoff/corners.toml`
(build/signoff/corners/report.json), the committed Liberty, the swing bench, the drive bench and
the kit report. After `make test` and `make drive` you can write them again with:

```
build/venv/bin/python -m jetboothtile.datasheet
```

## Sign-off

The project's sign-off is the installed `signoff` command (`signoff help` explains it); the project
needs it and does not re-implement any of its checks. `signoff/cells.toml` configures the leaf
library at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) from the locked limits in
signoff/cells.limits.toml. It is the base of `signoff/corners.toml`, which includes it and adds
ss at -40 C, 1.60 V and ff at -40 C, 1.95 V, so one run of corners.toml holds every check at every
corner. `make signoff` (or `make corners`) runs it, `make test` runs it after the package tests, and
the datasheets read its report (build/signoff/corners/report.json). You can still run
`signoff run signoff/cells.toml` by hand for a quicker look at tt and ss alone.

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
| benches/ | the swing bench deck and its level script, and the drive bench deck |
| flow/kitref/ | the kit reference flow on OpenROAD-flow-scripts, and the kit row's committed record |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | package tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, CI budget, the studies and the cell datasheets (doc/cells/) |
