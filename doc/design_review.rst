Design review
=============

The plan's first design review, made before any design work from the requirements and the plan
alone, gave thirteen findings. A second review, made by reading the plan and the specification,
added four cases. Each finding
below gives its severity, the fix that the plan now carries, and the test or run that covers it. A
finding whose part is not built yet points at its row in ``signoff/pending``, where the rule stands
until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Follow-pins in the routed block put VPWR on the met1 rails where every double-height cell
       has VGND, because pdngen takes a row's rail nets from its orientation alone.
     - high
     - Explicit met1 rail stripes, and a flow step that prints each rail's net and height and fails
       on a mismatch.
     - Not built yet: ``release:routed-block`` (the rail check's test and lvs of the routed block).
   * - R2
     - The CMP42N polarity fault sits in the netlist step, which makes the schematic, the model and
       the layout alike, so lvs and logic both pass.
     - high
     - The netlist step also writes the chain slice, and the fault has two entries, against
       chain_errors and against exhaustive_mismatches.
     - Not built yet: ``release:fault-cmp42n-polarity-chain`` and
       ``release:fault-cmp42n-polarity-exhaustive``.
   * - R3
     - About 48,000 transients of a 2,000-transistor netlist for the BOOTH8X8 Liberty against
       12 minutes of CI.
     - high
     - One transient per input, side state and edge, side states ranked by an ngspice screen, the
       time step validated on one arc, one extracted transient timed before the table sizes are
       fixed, and a recorded conflict if it still cannot fit.
     - Not built yet: ``release:BOOTH8X8``; measured in doc/ci_budget.md by the first macro issue.
   * - R4
     - Every legal side state at every table point is 39,298 transients a corner.
     - high
     - Two-pass search: every legal side state at two table points, the full table only for the
       slowest state of each arc and edge and any within 5% of it.
     - ``jetboothtile char`` (jetboothtile/char/characterise.py), whose points and minutes are in
       doc/ci_budget.md; the 5% rule and the slowest pick in tests/test_char.py; arcs of
       signoff/cells.toml, which simulates the slowest side state again.
   * - R5
     - An exhaustive chain bench in ngspice is 131,072 vectors, 12 to 22 hours a corner.
     - high
     - The slice's model runs exhaustively in Icarus, and ngspice runs a covering set of at most
       128 vectors.
     - Not built yet: ``release:bench-chain`` and ``release:bench-exhaustive``.
   * - R6
     - The CI budget was unmeasured, left out fault copies, extractions and the kit reference, and
       ran 170 to 190 minutes on 2 cores.
     - high
     - Every CI step prints its elapsed time, and doc/ci_budget.md keeps measured minutes on
       8 cores and under ``taskset -c 0,1``.
     - ``.ci/run`` (each step prints its time) and doc/ci_budget.md, for the steps built so far.
   * - R7
     - A reduced-swing node on the gate of a pass nfet passed only 23% to 32% of VDD.
     - medium
     - A reduced-swing node drives only nfet gates of a pull-down stack (pfet gates of a pull-up
       stack for the mirror case), never a pass device, and a package test holds every schematic
       to it.
     - tests/test_schematic_rule.py on every schematic in cells/, with breaking schematics in
       tests/cases/; the swing bench (benches/swing.sp) in signoff/cells.toml, with its level
       script's tests in tests/test_swing.py and a pass nfet's level against a hand-read deck in
       tests/test_swing_hand.py.
   * - R8
     - Slews scaled by 1/0.6 would be 67% off what sign-off measures.
     - high
     - Plain 20% to 80% times with slew_derate_from_library 1.0, and an input ramp of 0 to 100% in
       s / 0.6.
     - tests/test_char_hand.py, which compares one FA_X1 delay and slew table point of each edge
       with a deck written by hand (a slew scaled by 1/0.6 is 67% off against a 3% bound), and
       arcs of signoff/cells.toml.
   * - R9
     - BSEL fights with both selects high, and its select node floats with Z low.
     - high
     - BSEL's legal setting, ZN-gated nfets that hold the select node and the node behind the Z
       gate at VGND, and leakage states with Z low and A unequal to AM.
     - BSEL is built with the legal setting ``(Z ^ ZN) & !(X & X2) & (!Z | X | X2)`` (T5), an AOI22
       whose series pfets hold the select node high with X and X2 low, and a ZN-gated nfet on the
       node behind the Z gate (BSEL change, below). logic and arcs of BSEL in signoff/cells.toml;
       the Liberty holds leakage for all 40 legal states, 12 of them with Z low and A unequal to AM.
   * - R10
     - Row i's correction bit had no free place in column 2i.
     - medium
     - BENC at the left end of its row, and the correction BSEL of row i in row i + 1 at
       column 2i.
     - Not built yet: ``release:floorplan`` and ``release:BOOTH8X8``.
   * - R11
     - The lowest partial-product row needs 11 met2 tracks where 8 were planned.
     - medium
     - The column pitch starts at 12 sites, and the tiler checks each track assignment.
     - Not built yet: ``release:floorplan``.
   * - R12
     - The cold slow corner gives the lowest single-threshold level but was not judged.
     - medium
     - ``make corners`` adds ss_n40C_1v60 and ff_n40C_1v95, and the swing bench prints its sample
       time.
     - signoff/corners.toml, run by ``make corners`` and by ``make test``, with the swing bench at
       all four corners; the level script prints its sampling time.
   * - R13
     - Smaller findings: the race bench's length, the template's layer list, an unmapped kit
       reference, and next-release parts under ``release:`` keys.
     - low
     - Fewer race vectors on BOOTH8X8, implants and npc in the template, ABC's delay script,
       ``next:`` rows.
     - The template draws nsdm, psdm, lvtn and npc, so lvs of FA_X1 and BENC in cells.toml
       extracts their devices; ``release:bench-race`` and ``release:kitref`` for the rest; the
       ``next:`` rows stand in signoff/pending.

Second review
-------------

Each case was found by reading the plan and the specification, and all four hold for the plan as
written. Cases 1, 2 and 4 are built; case 3 waits for the race bench.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Case
     - What holds
     - Status
     - Where
   * - 1
     - BSEL's legal select states are (X, X2, Z, ZN) = 0001, 1010 and 0110. Any two differ in at
       least two pins, so a single select pin can never switch inside the legal set, and a
       characteriser held to that set finds no arc from X, X2, Z or ZN. The Z-to-TG path would be
       untimed.
     - built
     - Built: ``jetboothtile char`` steps Z with ZN and X with X2 (tests/test_char_pairs.py), and
       a pin with no arc alone or with one partner stops it (the case of BSEL's first legal set
       and of ``(A ^ B) & (A ^ C)``).
   * - 2
     - When the row changes from X2 to X with A = 1 and AM = 0, BSEL's select node charges through
       the transmission gate from the driver of A, which the Liberty arcs cannot show.
     - built
     - Built another way: A and AM drive only the gates of BSEL's AOI22, with the inner XOR made
       an XNOR (BSEL change, below). The drive bench (``make drive``) compares the select delays
       with the a-lines driven through 5 kohm against an ideal source, in doc/cells/BSEL.md.
   * - 3
     - The race bench runs each design on its own slowest-path vectors, so a weaker search for the
       macro's slow path can give a better speed-up.
     - not built yet, listed
     - ``release:bench-race``: both netlists run the union of both designs' slow vectors and the
       random pairs.
   * - 4
     - The locked limits hold tt and ss at 100 C only, and ``make corners`` was not part of
       ``make test``, so a cell that misses the swing limit at ss -40 C would leave CI green.
     - fixed for the built cells
     - ``make test`` runs signoff/corners.toml, which adds ss_n40C_1v60 and ff_n40C_1v95 to the
       cells' configuration; its swing rows are listed until the swing bench exists.

Template change
---------------

A review of the denser template, made before it was drawn from the requirements, the plan and the
change, worked its pitches through the rules with KLayout region checks. Its first four findings
concern the template and are folded into it; the fifth (T5) belongs to BSEL.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Stacked gates at 0.36 um cannot carry a gate pad between them: the neighbour's poly runs
       through the pad row 0.15 um from a 0.27 um pad, against poly.2's 0.21 um.
     - high
     - 0.36 um holds only between gates without a pad in that half. The template refuses any pad
       closer than 0.21 um to other poly.
     - tests/test_template.py: a pad 0.205 um from another pad and a pad beside a gate at a
       stacked pitch of 0.41 um are refused, 0.21 um and 0.42 um are drawn. drc of every cell in
       signoff/cells.toml.
   * - T2
     - Staggered pads 0.47 um apart leave room for an nfet and a pfet of at most about 1.19 um
       together, and BENC's pairs (0.62 and 0.96, 0.52 and 0.78 um) do not fit.
     - high
     - The pad rows are fixed for the library (low 0.955, mid 1.19, high 1.425 um over a VGND
       rail), so a low-row pad caps the nfet at 0.445 um and a high-row pad caps the pfet at
       0.74 um. The template refuses a pad within 0.19 um of n diffusion or 0.235 um of p
       diffusion. BENC keeps its widths and uses the mid row only, with pads side by side.
     - tests/test_template.py: an nfet of 0.45 um under a low-row pad and a pfet of 0.745 um over a
       high-row pad are refused, 0.445 and 0.74 um are drawn, and a staggered pair at 0.43 um
       with both pads in one row is refused. FA_X1 uses the low and high rows at 0.42 and 0.72 um.
   * - T3
     - One npc band 0.37 um tall per staggered pad row leaves 0.10 um between the bands, against
       npc.2's 0.27 um.
     - medium
     - Each half draws one npc band over every pad row in use and always over the mid row, so the
       bands of neighbouring cells overlap.
     - drc and abutment (every pair, every flip) of TAP, FA_X1 and BENC in signoff/cells.toml.
   * - T4
     - An outermost gate 0.5 um from the cell edge leaves 0.28 um of diffusion spacing across a
       flipped junction, and the kit's own 0.47 to 0.49 um would fail difftap.3.
     - medium
     - The outermost gate stays at least 0.495 um from a side and the diffusion at least 0.135 um.
     - tests/test_template.py: an outer gate 0.49 um and diffusion 0.13 um from a side are refused;
       at 0.495 and 0.135 um a cell and its mirror side by side keep 0.27 um of diffusion
       spacing. abutment of every cell in signoff/cells.toml.

Characteriser read
------------------

A read of the characteriser and its tests at 170409b found that the energy of a step that moves
two outputs was written whole under both of them, and that several worst, least and greatest picks
of the project's own measurements had no test that could fail. Each finding is mended as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - K1
     - FA_X1's A step with B high and CIN low moves SUM and COUT, and the whole supply energy was
       written under both, so a power tool that adds the switching outputs counted it twice.
     - Each step's energy is divided by the number of outputs that it moves (``moved``), and each
       of them carries that share.
     - tests/test_char.py: a two-output cell characterised through a fake ngspice
       (tests/cases/fake_ngspice_pair.py) gives the step's energy once over both outputs, at every
       table point and for both edges; tests/test_char_hand.py holds FA_X1's CIN to COUT share,
       times the two outputs, to a hand deck's supply energy less C V squared. A table that merges
       steps moving one and two outputs keeps the larger share, which is a listed miss in
       tests/test_char.py.
   * - K2
     - A table entry took its energy from the state with the largest delay, though the datasheets
       called it the largest energy.
     - ``assemble`` takes the delay and slew from the slowest state and the energy as the largest
       share over the filled states, and the README's characterisation section says so.
     - tests/test_char.py: unequal delays, slews and energies over two states, in both orders and
       with the figures swapped, and shares that change which state is largest.
   * - K3
     - The pin capacitance maximum, the energy maximum over a pin's senses and the datasheet's
       largest energy had no test of unequal values in both orders.
     - ``pin_capacitance`` and ``largest_energy`` are functions of their own.
     - tests/test_char.py (two states in both orders; an exclusive or whose senses are each the
       larger in part of the table, in both orders) and tests/test_datasheet.py (two related pins
       in both orders, rise plus fall, a cell without power).
   * - K4
     - tests/test_kit_point.py tested its own copy of the 10% rule and never read ``agrees``.
     - ``difference_pct`` and ``agrees`` in jetboothtile/char/kit.py, used by ``kit_point``, refuse a
       kit figure that is not above zero and any figure that is not finite.
     - tests/test_kit_point.py: just inside and just past 10% on both sides, exactly 10%, garbled
       figures, and each report row's ``agrees`` and difference against the rule.
   * - K5
     - The pin charge passed through ``abs()``, so a reversed pin current gave a figure.
     - A rising ramp must draw a positive charge and a falling ramp must return one, else the
       pulse fails.
     - tests/test_char.py: a reversed current on either ramp, on both, and none at all are
       refused; a small charge of the right sense passes.
   * - K6
     - ``sample`` in benches/swing_levels.py allows a slack past the end of a step, and its only
       test was far past it.
     - No change to the slack.
     - tests/test_swing.py: just inside and just past the slack at 30 ns and at its 1e-21 s floor,
       the exact end, and just before the first point. A moment that is not a number is a listed
       miss.
   * - K7
     - tests/test_pcells.py held PCell geometry to design-rule values, which sign-off's drc judges.
     - The tests assert coordinates and counts derived by hand for fixed calls and leave the rules
       to drc.
     - tests/test_pcells.py, with the PCells' own refusals just past and at each limit. A fet given
       ``fingers=True`` is drawn as one finger, which is a listed miss there.

Characterisation cost change
----------------------------

A review of the change that cuts the characterisation's cost, made before it was built from the
requirements, the plan and the change, worked cases through it by reading, with ngspice probes and
with sign-off on a copy of the project. Its five findings are folded into the plan and built as
follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The kit's cells are built from nfet_01v8 and pfet_01v8_hvt, so a subset holding only the
       library's two devices stopped the extracted fa_1 with an unknown subcircuit.
     - high
     - The characteriser writes a subset at every run holding exactly the devices that the run's
       netlists use, and stops on a device that the kit's models file does not define.
     - tests/test_subset.py: a transient of each of nfet_01v8_lvt, pfet_01v8, nfet_01v8 and
       pfet_01v8_hvt gives every printed value equal between the subset and the combined library at
       tt, ss, ss_n40C_1v60 and ff_n40C_1v95; a netlist with a device that the kit lacks, a missing,
       empty or garbled netlist and an unknown process are refused.
   * - C2
     - The full leaf library at the cost of 170409b would take about 190 CPU minutes, over what
       2 cores allow in 60 minutes.
     - high
     - The budget is kept in CPU minutes, and the cost of a point and the number of points fall
       before more cells are added: model subset, a tolerance chosen by a study, one ramp a fill
       point with its hold and largest time step from the screen, side states dropped where the
       screen shows them apart, and sessions formed by estimated cost.
     - Not met. doc/ci_budget.md measures ``make char`` at 51.3 CPU minutes against 49.5 on
       170409b, because doc/characterisation_study.md found no cheaper tolerance and no side-state
       rule that keeps every table entry within 1%; ``budget:characterise`` and
       ``budget:leaf-library`` stand in signoff/pending. tests/test_char_jobs.py holds the Liberty
       byte-identical for one and three jobs.
   * - C3
     - A kind-models configuration of kit cells also checks points between the kit's coarse grid
       points, where inv_4's cell_fall lies about 23% off a quadratic through its neighbours.
     - medium
     - No configuration of kit cells. The kit cells are characterised at the datasheets' table
       point by the same code, reported and not gated.
     - tests/test_kit_point.py (fa_1's CIN to COUT point against the kit's Liberty) and
       tests/test_kit_hand.py (fa_1's energy against a hand-written deck).
   * - C4
     - fa_1's netlist from ``signoff extract`` holds no resistor while FA_X1's holds 143.
     - medium
     - Each leaf cell is also extracted with capacitance only (signoff/compare.toml), and each
       comparison uses two netlists of one style, which the datasheet names.
     - tests/test_kit_compare.py: the style reader, and a pair whose netlists differ in style is
       refused.
   * - C5
     - A new locked file breaks every clone that lacks it.
     - low
     - No kit configuration is locked; signoff/compare.toml is the project's own and only
       ``signoff extract`` reads it.
     - The lock item of both configurations.

Characteriser change review
---------------------------

A second review, given only the plan and the characteriser's change (single ramps from the
operating point, holds and largest steps from the screen, the largest slew over the states, the
side-state rule, sessions by cost and the model subset), worked cases through it with ngspice
probes on the extracted FA_X1 and BENC at tt. Its findings and what became of them follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At the largest slew and load the output stage sets the slew, and every FA_X1 state lies
       within 0 to 1.4% of the largest there, so a slew test at that point fills every state.
     - high
     - The slew test is made at the smallest and centre screen points only.
     - tests/test_char.py (a state whose slew is largest at the largest point only is dropped, one
       largest at the centre is kept); doc/characterisation_study.md.
   * - D2
     - Two diagonal screen points miss a crossover inside the table: FA_X1's A to COUT fall from
       B=1, CIN=0 is 5.4% and 4.2% faster at the two points but slowest at 53 ps and 8.85 fF.
     - high
     - The screen adds the table's centre point.
     - doc/characterisation_study.md: each rule's tables against every state's.
   * - D3
     - The screen used pulses while the fill used ramps from the operating point, so the two
       ranked states under different stimuli (FA_X1 A to COUT at 10 ps and 0.5 fF: 140.2 ps after
       a pulse, 149.9 ps from the operating point), and two entries of each table came from pulses.
     - medium
     - The screen runs the same single ramps, a rising and a falling one from each state.
     - tests/test_char.py: every deck of the pair cell ramps its pin once.
   * - D4
     - The operating point is not the worst history: FA_X1's A to COUT fall from B=1, CIN=0, reached
       through two earlier steps, is 247.1 ps against 240.8 ps from the operating point (+2.6%),
       and BENC's worst one-step history is +1.5%.
     - medium
     - Not built. The tables hold the ramp from the operating point, and the miss stands in
       signoff/pending as ``study:char:history``.
     - signoff/pending.
   * - D5
     - The reference tolerance itself lies up to about 0.9% (FA_X1) and 2.3% (BENC, B0 to X fall
       at 0.65 ns and 0.5 fF) from a run with a 1 ps to 2.5 ps largest step on fast output edges
       inside slow input ramps.
     - medium
     - Not built; the study keeps reltol 1e-4 and trtol 0.1 because no cheaper setting stays
       within 1% of it.
     - doc/characterisation_study.md.
   * - D6
     - Per-state holds gave the states of one table point energy windows of different lengths
       (FA_X1 B rise from A=1, CIN=1: 3.38 fJ in its own window, 3.54 fJ in the arc's).
     - low
     - One hold for every filled state of an arc, edge and load: the longest of theirs.
     - tests/test_char.py (the hold is the longest of the filled states, in both orders).
   * - D7
     - The cost estimate (time steps times elements) is about 2 times off between FA_X1 and BENC,
       and 32 sessions leave a core idle at the end.
     - low
     - 128 sessions a phase, so that an error in the estimate spreads over many short sessions.
     - doc/ci_budget.md (the characterisation's core use on 8 and 2 cores).

BSEL select change
------------------

The plan builds BSEL's select node from static inverters on A and AM, two transmission gates
selected by X and X2 (each needing its select's complement from a further inverter) and a series
pfet pair that holds the node with X and X2 low: 14 devices. On the dense template every
transmission gate takes two gate columns, because its nfet and pfet gates are different nets, so
that stage alone needs nine gate columns with a pad on each in one half of the cell. BSEL instead
forms the select node with one static AOI22, ``sel_n = !((X & A) | (X2 & AM))``, whose four gate
columns carry A, AM, X and X2 to gates only. The rest follows the plan: a pass XNOR with NEG, the
transmission gate controlled by Z and ZN with an nfet gated by ZN behind it, and a static buffer.
A reviewer, given the plan and the change, simulated all 40 legal states and the characteriser's
steps at tt and ss on schematic-level netlists with estimated parasitics. Nothing had been drawn
or extracted then.

What held:

- PP is right in all 40 legal states at tt and ss, every logic node sits within 0.07 mV of a rail,
  and the supply current is 0.78 nA at tt and 5.6 nA at ss (the plan's structure: 1.25 and 8.96 nA),
  so no node floats and no two devices fight. With X and X2 low the AOI22's pfets on X and X2 in
  series hold the select node high, which is the series pfet pair that T5 asks for.
- No node is reduced-swing, so R7 holds.
- Second review case 2: with A driven through 5 kohm into four cells the select delay was 295.6 ps
  against 295.7 ps from an ideal source at tt, and 479.2 ps for both at ss.
- No step without a PP edge glitched PP, at 60 ps and 1.5 ns slews and with X2 or ZN 150 ps late.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T5
     - Under the plan's first legal set every step out of Z = 0 moves Z, ZN and X together, so
       sign-off never simulates the Z-to-TG arcs again.
     - high
     - The legal set ``(Z ^ ZN) & !(X & X2) & (!Z | X | X2)``, with Z stepped with ZN and X with X2.
     - logic and arcs of BSEL in signoff/cells.toml; tests/test_char_pairs.py.
   * - B1
     - The select arcs are slower: two series 0.72 um pfets charge the select node, and the worst X
       arc at ss was 583 ps against 503 ps for the plan's structure.
     - medium
     - The AOI22's pfets are 0.96 um, near the template's 0.975 um limit (the review suggested
       1.0 um, which the template refuses).
     - The delays from X and X2 in doc/cells/BSEL.md (run C).
   * - B2
     - The pi nfet of the XNOR takes its source from the NEG pin, so a select change discharges
       the pick and gated nodes into the row's NEG line, which feeds n + 2 cells. With ten cells
       switching and NEG from a two-times inverter, PP took 597 ps against 383 ps from an ideal
       source at ss and NEG bumped by 479 mV. The plan's structure has the same hazard.
     - high
     - Not built. The fix the reviewer checked, a local inverter that gives the pi nfet
       ``!neg_n`` instead of NEG, adds two devices to the crowded upper half. The miss stands in
       signoff/pending as ``study:BSEL:neg-line``.
     - signoff/pending.
   * - B3
     - The stack order of the AOI22 was not stated: with A and AM next to the select node the
       a-line bumped by 152 mV and the delay grew by 6.3 ps.
     - low
     - X and X2 sit next to the select node, and cells/BSEL.spice says why.
     - lvs of BSEL (the layout follows the schematic's order).
   * - B4
     - The plan still describes the removed inverters, transmission gates and hold pair.
     - low
     - This section and the README describe BSEL as built; the plan itself is not the project's
       to edit.
     - README.md and doc/cells/BSEL.md.

Row slice, compressor screen and CI budget change
-------------------------------------------------

A review of the change that adds the row slice study, the compressor's side-state screen and a CI
budget held on the machine that runs it, made before it was built from the requirements, the plan
and the change, worked cases through it by reading and with ngspice probes on the schematics. Two
of its four findings are built with the CI budget change and S3 with the row slice. S1 comes with
CMP42 (``release:study-cmp42-screen``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S2
     - 300 CPU minutes in 45 minutes on 8 cores needs about 6.7 busy cores, while the whole run of
       9bd0074 reached 4.6 (119.5 CPU minutes in 1556 s) and pytest ran 498 s mostly serially. At
       the 1.9 cores that a 2-core machine reaches, 270 CPU minutes would take about 144 minutes,
       past the 120 in which a run can land at all.
     - high
     - The budget gives each step its measured CPU minutes and core use, and holds two bounds: at
       most 200 CPU minutes a run and at most 50 minutes on 8 cores. Every step of ``.ci/run`` and
       ``make test`` prints its wall time and CPU time. The jobs test runs a two-input NAND in
       seconds instead of characterising FA_X1 twice.
     - doc/ci_budget.md, measured on a clean clone of a2eade6 on 8 cores (13.0 minutes, 76.2 CPU
       minutes) and under ``taskset -c 0,1`` (42.8 minutes, 81.6 CPU minutes), and on two later
       runs of the same code on 8 cores (about 18 minutes and 103 CPU minutes each, on a busier
       host). The projection of the nine leaf cells past 200 CPU minutes stands as
       ``budget:leaf-library``, and the spread of the run's CPU minutes as ``budget:cpu-minutes``,
       in signoff/pending.
   * - S3
     - Our row was to be timed in ngspice on extracted cells and the kit row by OpenSTA on the kit's
       Liberty, which this project's extraction puts 6 to 8% too fast at tt (fa_1, and xor2_1 at
       0.248 against 0.2271 ns) and too slow at ss (0.3563 against 0.3687 ns), so the ratio would
       set BENC and BSEL's target on a biased footing.
     - medium
     - Both rows run through one ngspice bench (``python -m jetboothtile.row bench``) with the same
       ideal input ramps, loads and 99-step vector sequence, on RC extractions by Magic: our BENC and
       BSEL from ``signoff extract`` with met3 ladders for the select lines, and the kit row's routed
       GDS through signoff/kitrow.toml, with its routed wires. OpenSTA on each row's own Liberty and
       parasitics is only the second simulation, held within 15% of the bench's worst B to PP delay.
     - ``make row`` in CI and ``make kitrow`` (doc/row_study.md, with the runs that made each
       figure); tests/test_row_agreement.py, which fails where the two lie more than 15% apart and
       lists our row at tt as a miss (``study:row-slice:sta-ours-tt``); tests/test_row.py, which
       refuses two extraction styles in one study; tests/test_row_hand.py, which holds one step's
       energy and delay to a deck written by hand.
   * - S4
     - CI without cells.toml would leave the datasheets reading build/signoff/cells/report.json,
       which no run writes any more, and no run would read the ``cells:`` rows of the pending list.
     - low
     - cells.toml is the base that corners.toml includes. ``make test``, ``make signoff``,
       ``make corners`` and CI run ``signoff run signoff/corners.toml`` alone, the datasheets read
       its report, and the ``cells:`` rows are gone.
     - The clean-clone run of a2eade6 (SIGNOFF OPEN on the ``corners:`` rows only); doc/cells/,
       written from that run's report; tests/test_datasheet.py, which refuses a missing report, a
       report without a section and a swing run missing a corner.

Row redraw of BENC and BSEL
---------------------------

BSEL's NEG pin drives only gates: one local inverter makes ``neg_n`` from NEG and a second makes
``neg_local`` from ``neg_n``, and the pi pair takes its sources from those two nodes. The
exclusive-or forms ``pick = sel_n ^ NEG``, the Z transmission gate passes it to ``gated``, a pfet
gated by Z holds ``gated`` high while Z is low, and one inverter drives PP, one stage fewer than
before. BENC keeps its topology with wider pass devices, stronger B0 and B2 inverters, a two-finger
x2_n stack and three-finger X and X2 buffers. A reviewer, given the plan and this change and nothing
else, worked the row's worst case at ss and the NEG line case on the schematics with estimated
drain areas and 1 fF a net, before either cell was drawn. The change then reviewed had a
two-finger PP inverter and a 0.42 um hold pfet; as drawn, the PP inverter is one finger of
0.62/0.96 um and every upper-half pfet of BSEL is 0.96 um.

What held:

- Ten cells switching on one NEG line from a two-times inverter gave PP within 1% of the ideal
  source's delay and a bump of 51.6 mV (3.2% of VDD) at ss, against 698 and 489 ps and 430 mV for
  the cell as first drawn, which reproduces B2.
- All 40 legal BSEL states and all eight BENC inputs, at tt and ss: no node floats, no two devices
  fight, every gate-driving node and output sits at a rail, and no node is reduced-swing.
- The row's worst B to PP step at ss went from 1244.7 to 943.1 ps on the schematics (24%), and at
  tt from 658.0 to 502.3 ps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With NEG low the exclusive-or's transmission gate is on, and the AOI22's two series pfets
       charge the select node, pick, gated and the PP inverter through two pass gates. A single
       cell's arcs where PP falls got slower (A 568 to 703 ps at ss), and its worst arc improved only
       from 727 to 703 ps. Row step 011 to 010 was unchanged (946 to 943 ps at ss).
     - medium
     - Not built. The reviewer found 1.44 um pull-up pfets give a 560 ps worst arc, but two fingers
       of each of the four pfets do not fit in the 12-site column pitch beside the steering pair,
       and 1.92 um made the row slower by loading X and X2.
     - ``study:BSEL:select-pullup`` in signoff/pending; the per-input delays in doc/cells/BSEL.md.
   * - W2
     - The row bench drives B2, B1 and B0 from ideal ramps. BENC's B pins grew (B0 14.1 to 19.8 fF
       at ss, B1 21.2 to 25.3 fF), and with each B pin driven by a two-finger inverter the row's
       gain fell from 24% to 19%.
     - medium
     - Not built into the bench: both rows keep ideal B ramps, so the study's ratio favours the row
       with heavier B pins. The input capacitances stand in BENC's Liberty and datasheet.
     - ``study:row-slice:b-driver`` in signoff/pending; BENC's B pin capacitances in lib/ and
       doc/cells/BENC.md.
   * - W3
     - Only a 0.42 um hold pfet pulled gated high: the Z-falling arc slowed from 203 to 231 ps and
       steps into 111 got slower (612 to 650 ps at ss).
     - low
     - The hold pfet is 0.96 um, in the upper half's one run of p diffusion.
     - The Z arcs in lib/ and doc/cells/BSEL.md.
   * - W4
     - With NEG high, X or X2 falling ahead of Z lets PP rise before Z falls: 5% of VDD at a 300 ps
       lag and 51% at 350 ps on the schematics, against a lag of 224 ps in the row at ss.
     - low
     - Not built as a bench. A probe on the RC-extracted cells of 99176bc measured the lag in the
       row at ss at 247 to 266 ps (steps 110 to 111, 101 to 111 and 001 to 000), and one extracted
       BSEL with a 53 ps select ramp bumped PP by at most 0.5% of VDD up to a 300 ps lag, and by 2.3%
       (X) and 28.6% (X2) at 350 ps at ss, 0.4% and 15.8% at ss -40 C.
     - ``study:BSEL:z-lag-margin`` in signoff/pending; the row bench counts every PP crossing of a
       step with no PP edge as a glitch, and saw none at tt and ss.
   * - W5
     - X (or X2) and Z rising together from the all-low state with NEG high, as sign-off ramps those
       arcs, bump PP by 34% of VDD (13.5% with X2), under 50%; in the row Z lags X by about 190 ps.
     - low
     - Stated in BSEL's datasheet.
     - doc/cells/BSEL.md.
   * - W6
     - NEG reaches the cells 165 to 260 ps before the X and X2 swap, so step 001 to 100 makes a PP
       pulse of about 176 ps that crosses 50% twice (67% of VDD at ss, against 97 to 101% before).
     - low
     - The row bench times each PP to its last crossing and counts the pulses; the chain and vectors
       benches will do the same.
     - ``make row`` (the glitch count in build/row/ours.json); ``release:bench-chain`` and
       ``release:bench-vectors``.
   * - W7
     - Row energy a step at ss rose from 329 to 408 fJ (A = 0x55) and BSEL's leakage by 16% at ss.
     - low
     - The Liberty was characterised again, and the row study gives the energy a step of both rows.
     - lib/, doc/row_study.md.
   * - W8
     - BSEL's pin capacitances moved (NEG 10.19 to 3.26 fF, Z 0.53 to 1.09 fF), and the plan's BSEL
       paragraph describes the cell as first drawn.
     - low
     - The Liberty was characterised again; this section, the README and the datasheet describe BSEL
       as built. The plan itself is not the project's to edit.
     - lib/, README.md, doc/cells/BSEL.md.
