# Pin metal for Magic

# Runs as `klayout -zz -rd source=IN.gds -rd target=OUT.gds -r pins.py`. The flow draws each port's
# pin on the pin purpose (datatype 16) alone, and the routed wire need not cover the label, so a
# copy of every top-level pin shape is drawn on its metal's drawing purpose (datatype 20) to give
# each label metal beneath it.
import sys

import klayout.db as db

PIN = 16
DRAWING = 20
LABEL = 5


# KLayout ignores the message of sys.exit and exits with 0, so the status is given as a number
def fail(message):
    print(message, file=sys.stderr)
    raise SystemExit(1)


# read the stream
layout = db.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{source}: expected one top cell, found {len(tops)}")
top = tops[0]

# check every placed cell brought its layout
empty = sorted(
    layout.cell(index).name
    for index in top.called_cells()
    if all(layout.cell(index).shapes(layer).is_empty() for layer in layout.layer_indexes())
    and layout.cell(index).child_cells() == 0
)
if empty:
    fail(f"{source}: cells with no layout: {', '.join(empty)}")

# copy pin shapes onto drawing
copied = 0
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != PIN:
        continue
    drawing = layout.layer(info.layer, DRAWING)
    for shape in top.shapes(index).each():
        if not shape.is_text():
            top.shapes(drawing).insert(shape)
            copied += 1

# check every label stands on metal
missing = []
for index in list(layout.layer_indexes()):
    info = layout.get_info(index)
    if info.datatype != LABEL:
        continue
    metal = db.Region(top.begin_shapes_rec(layout.layer(info.layer, DRAWING)))
    for shape in top.shapes(index).each():
        if shape.is_text():
            spot = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
            if (metal & db.Region(spot)).is_empty():
                missing.append(f"{shape.text.string} on {info.layer}/{info.datatype}")
if missing:
    fail(f"{source}: labels with no metal beneath: {', '.join(missing)}")

layout.write(target)
print(f"drew {copied} pin shapes on the drawing purpose of {top.name} into {target}")
