# Benches

## Swing bench

The swing bench measures how far each node of every logic cell swings between its low and high
level. Sign-off runs it at every corner on the RC-extracted cells and judges the `CELL_inner_swing`
and `CELL_out_swing` rows of signoff/cells.limits.toml against the figures that it prints.

The deck, benches/swing.sp, is generated from the cell schematics and the cell modules. After you
add a cell, change a schematic or change a cell's ports, write it again from the project's root
and commit it with the change:

```
build/venv/bin/python -m jetboothtile.swing
```

The generator takes every cell that has both cells/CELL.spice and a module in
jetboothtile/cells, and stops with an error when a cell has only one of the two. A cell with no
signal ports (TAP) is left out with a note. Each logic cell is instantiated in its schematic port
order, fed from `{vdd}`, and its inputs are walked through every ordered pair of input states (56
steps for three inputs). Each state is held for 100 ns, because a node pulled up through an nfet
keeps rising for that long at the cold slow corner. Every output is loaded with 5 fF.

A cell module can restrict its inputs with `LEGAL`, an expression in Liberty syntax over the input
names, for example `(Z ^ ZN) & !(X & X2) & (!Z | X | X2)`. The walk then visits only the states for
which it is true. An expression that cannot be read, or one that leaves fewer than two states,
stops the generator.

## Measured nodes

| kind | nodes | figure |
|---|---|---|
| reduced-swing high or low | nets that `schematic.swing_nets` classifies as reduced-swing | `CELL_inner_pct` |
| inner | every other net that drives a gate and is not a port | `CELL_inner_pct` |
| output | every output port, at the pin | `CELL_out_pct` |

After the simulation, benches/swing_levels.py samples every node at the end of every step of its
cell. A sample above half the supply is high, and any other sample is low. The supply is read from
the simulated `v(vpwr)`. For each node the script takes the lowest high level and the highest low
level, and a cell's figure is the smallest difference over its nodes of that kind, in % of VDD.

The script also prints, with no `=` so that sign-off does not judge them, the supply, the sampling
time and one line for each node with its kind and both levels. A node that never takes one of the
two levels, a supply that moves by more than 1%, or a data file that is missing, truncated or
garbled makes the script exit non-zero before it prints any figure.

To run the bench at one corner while you work:

```
signoff sim signoff/cells.toml swing --corner tt
```

The bench's run time grows with the number of input edges and the size of the netlists, hardly
with the step time. A five-input cell walks 992 steps, so it may need a `minutes` entry in
signoff/cells.toml.
