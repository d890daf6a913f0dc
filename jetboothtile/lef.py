"""LEF abstract writer"""

import klayout.db as db

from . import __version__
from .tech import LAYERS, DBU
from .template import HEIGHT, SITE, SITE_WIDTH

SUPPLIES = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
ROUTED = ("li1", "met1")


def _rects(region):
    """Rectangles covering a merged region."""
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        yield box


def _um(value):
    return f"{value * DBU:.3f}"


def net_shapes(layout, cell):
    """Group li1 and met1 of one cell by the net that its labels name.

    Returns {net name: {layer: Region}} and the shapes of unnamed nets under the key None.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("li1", "mcon", "met1"):
        layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    for name in ("li1", "met1"):
        labels = l2n.make_text_layer(layout.layer(*LAYERS[name + ".label"]), name + ".label")
        l2n.connect(layers[name], labels)
    for name in layers.values():
        l2n.connect(name)
    l2n.connect(layers["li1"], layers["mcon"])
    l2n.connect(layers["mcon"], layers["met1"])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    grouped = {}
    for net in circuit.each_net():
        name = net.name or None
        entry = grouped.setdefault(name, {layer: db.Region() for layer in ROUTED})
        for layer in ROUTED:
            entry[layer] += l2n.shapes_of_net(net, layers[layer], True)
    return grouped


def macro(layout, cell, ports, site=SITE, welltap=False):
    """The MACRO block of one row cell, its pins in the order of ports."""
    box = cell.bbox_per_layer(layout.layer(*LAYERS["prBoundary"]))
    width, height = box.width(), box.height()
    if height != round(HEIGHT / DBU):
        raise ValueError(f"{cell.name}: outline height {height * DBU} um is not {HEIGHT} um")
    if width % round(SITE_WIDTH / DBU):
        raise ValueError(f"{cell.name}: outline width {width * DBU} um is not a whole number of sites")
    grouped = net_shapes(layout, cell)
    shorted = [name for name in grouped if name and "," in name]
    if shorted:
        raise ValueError(f"{cell.name}: labels {' and '.join(shorted)} share one net")
    missing = [name for name, _ in ports if name not in grouped and name not in ("VPB", "VNB")]
    if missing:
        raise ValueError(f"{cell.name}: no labelled metal for ports {', '.join(missing)}")
    lines = [f"MACRO {cell.name}",
             "  CLASS CORE WELLTAP ;" if welltap else "  CLASS CORE ;",
             f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(width)} BY {_um(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for name, direction in ports:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        lines.append(f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;")
        if name in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        if name in ("VPB", "VNB"):
            layer = "nwell" if name == "VPB" else "pwell"
            label = layout.layer(*LAYERS["nwell.pin" if name == "VPB" else "pwell.pin"])
            region = db.Region(cell.begin_shapes_rec(label))
            if region.is_empty():
                raise ValueError(f"{cell.name}: no {layer} pin shape for {name}")
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {_um(r.left)} {_um(r.bottom)} {_um(r.right)} {_um(r.top)} ;"
                      for r in _rects(region)]
        else:
            for layer in ROUTED:
                region = grouped[name][layer]
                if region.is_empty():
                    continue
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {_um(r.left)} {_um(r.bottom)} {_um(r.right)} {_um(r.top)} ;"
                          for r in _rects(region)]
        lines += ["    END", f"  END {name}"]
    port_names = {name for name, _ in ports}
    obstruction = {layer: db.Region() for layer in ROUTED}
    for name, shapes in grouped.items():
        if name not in port_names:
            for layer in ROUTED:
                obstruction[layer] += shapes[layer]
    if any(not region.is_empty() for region in obstruction.values()):
        lines.append("  OBS")
        for layer in ROUTED:
            if obstruction[layer].is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {_um(r.left)} {_um(r.bottom)} {_um(r.right)} {_um(r.top)} ;"
                      for r in _rects(obstruction[layer])]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return lines


def write_lef(path, entries):
    """Write the site and every cell's MACRO; entries are (layout, cell, ports, welltap)."""
    lines = [f"# Generated by jetboothtile {__version__} (jetboothtile cells) from the drawn layouts; do not edit.",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"SITE {SITE}",
             "  CLASS CORE ;",
             "  SYMMETRY X Y ;",
             f"  SIZE {SITE_WIDTH:.3f} BY {HEIGHT:.3f} ;",
             f"END {SITE}",
             ""]
    for layout, cell, ports, welltap in entries:
        lines += macro(layout, cell, ports, welltap=welltap)
        lines.append("")
    lines.append("END LIBRARY")
    text = "\n".join(lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return text
