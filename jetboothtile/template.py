"""Double-height cell template"""

import klayout.db as db

from .pcells import Canvas, fet, tap, via_stack
from .tech import DBU, LAYERS, RULES, dbu

SITE = "jbtdbl"
SITE_WIDTH = 0.46
ROW = 2.72
HEIGHT = 2 * ROW
GRID = 0.34
OFFSET = 0.17
RAIL_WIDTH = 0.48
LI_RAIL_WIDTH = 0.17

# diffusion edges nearest the rails, lower half
NDIFF_BOTTOM = 0.235
PDIFF_TOP = ROW - 0.235
NDIFF_MAX_TOP = 0.915
# Magic keeps a poly contact 0.235 um from p diffusion (licon.9 with psdm.5a), more than from n diffusion.
PDIFF_MIN_BOTTOM = 1.51

# bands, lower half
NWELL_BOTTOM = 1.305
IMPLANT_SPLIT = 1.19
LVTN_TOP = 1.095
NPC_HALF = 0.185

# implant and threshold bands reach past the outline so that the bands of abutting rows overlap
BAND_OVERHANG = 0.19
TAP_PSDM_TOP = 0.725
TAP_NSDM_HALF = 0.27

# contact centres that keep source and drain li1 one space from the rail li1
LICON_LOWEST = LI_RAIL_WIDTH / 2 + RULES["li1.space"] + RULES["li1.licon_enclosure_end"] + RULES["licon.size"] / 2
LICON_HIGHEST = ROW - LICON_LOWEST

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")

# device grid in um
CONTACTED_PITCH = 0.48
STAGGERED_PITCH = round(RULES["poly.width"] + 2 * RULES["licon.gate_space"] + RULES["licon.size"], 3)
STACKED_PITCH = round(RULES["poly.width"] + RULES["poly.space"], 3)
END_CONTACT = round(RULES["poly.width"] / 2 + RULES["licon.gate_space"] + RULES["licon.size"] / 2, 3)
PAD_POLY = round(RULES["licon.size"] + 2 * RULES["licon.poly_enclosure"], 3)
# A flipped neighbour's diffusion lies across the edge, so each side keeps half of difftap.3.
DIFF_EDGE = round(RULES["diff.space"] / 2, 3)
GATE_EDGE = round(END_CONTACT + RULES["licon.size"] / 2 + RULES["licon.diff_enclosure_end"] + DIFF_EDGE, 3)

# gate pad rows, the same heights in every cell so that the npc bands of neighbours line up
ROWS = {"low": 0.955, "mid": 1.19, "high": 1.425}

# contact centres that keep source and drain li1 one space from a mid-row pad
PAD_CLEARANCE = round((RULES["licon.size"] / 2 + RULES["li1.licon_enclosure_end"]) * 2 + RULES["li1.space"], 3)
LICON_BELOW_PADS = round(ROWS["mid"] - PAD_CLEARANCE, 3)
LICON_ABOVE_PADS = round(ROWS["mid"] + PAD_CLEARANCE, 3)


def track(index):
    """Centre of track index on the 0.34 um grid."""
    return OFFSET + GRID * index


def on_grid(value):
    """True where value lies on the 0.34 um track grid."""
    return (dbu(value) - dbu(OFFSET)) % dbu(GRID) == 0


def distance(first, second):
    """Euclidean distance in um between two boxes given as (left, bottom, right, top)."""
    dx = max(second[0] - first[2], first[0] - second[2], 0)
    dy = max(second[1] - first[3], first[1] - second[3], 0)
    return round((dx * dx + dy * dy) ** 0.5, 4)


class Island:
    """The gates and source and drain columns of one run of shared diffusion, in um."""

    def __init__(self, half, kind, nets, gates, gate_nets, columns, diff, rows):
        self.half = half
        self.kind = kind
        self.nets = nets
        self.gates = gates
        self.gate_nets = gate_nets
        self.columns = columns
        self.diff = diff
        self.rows = rows

    def column(self, net):
        """The x of the only source or drain column on net."""
        found = [x for x, name in zip(self.columns, self.nets) if name == net]
        if len(found) != 1:
            raise ValueError(f"net {net} has {len(found)} columns in this island")
        return found[0]


class Cell:
    """A double-height cell: two rows merged about the VPWR rail, the upper one mirrored.

    Devices and routes are placed in half-local um: half 0 is the lower row, and half 1 is drawn
    mirrored about y = 2.72, so a local y of half 1 lies at 5.44 - y. Gates sit on a device grid of
    their own; only pins keep to the 0.34 um track grid.
    """

    def __init__(self, layout, name, sites, ports, taps=False):
        if not isinstance(sites, int) or sites < 1:
            raise ValueError(f"{name}: sites must be a positive integer, not {sites!r}")
        self.layout = layout
        self.name = name
        self.sites = sites
        self.width = round(sites * SITE_WIDTH, 3)
        self.ports = list(ports)
        self.taps = taps
        self.cell = layout.create_cell(name)
        base = Canvas(layout, self.cell)
        self.halves = (base, base.mirrored(HEIGHT))
        self.canvas = base
        self.islands = []
        self.gates = {}
        self.contacts = {}
        self.joins = set()
        self.jumpers = set()
        self.bridges = []
        self.pins = {}

    def y(self, half, local):
        return local if half == 0 else round(HEIGHT - local, 3)

    # devices
    def island(self, half, kind, x, nets, gates, width, pitches=None, ends=(END_CONTACT, END_CONTACT), at=None):
        """Place a run of fets with shared diffusion, its first gate centred on x.

        nets are the source and drain nets from left to right; a net that starts with '~' is an
        uncontacted node between stacked gates. gates are the gate nets between them. pitches are
        the gate to gate distances, by default CONTACTED_PITCH across a contact and STACKED_PITCH
        across an uncontacted node. ends are the distances of the two end contacts from the outer gates.
        at moves inner columns, by their index in nets, from the midpoint to the x given.
        """
        if half not in (0, 1):
            raise ValueError(f"{self.name}: half must be 0 or 1, not {half!r}")
        if len(nets) != len(gates) + 1 or not gates:
            raise ValueError(f"{self.name}: {len(gates)} gates need {len(gates) + 1} source and drain nets")
        if nets[0].startswith("~") or nets[-1].startswith("~"):
            raise ValueError(f"{self.name}: an island must end in contacted columns, not {nets[0]} and {nets[-1]}")
        if kind == "n":
            y0 = NDIFF_BOTTOM
            if round(y0 + width, 3) > NDIFF_MAX_TOP:
                raise ValueError(f"{self.name}: nfet width {width} um leaves no room for the gate contacts")
        elif kind == "p":
            y0 = PDIFF_TOP - width
            if round(y0, 3) < PDIFF_MIN_BOTTOM:
                raise ValueError(f"{self.name}: pfet width {width} um leaves no room for the gate contacts")
        else:
            raise ValueError(f"{self.name}: kind must be 'n' or 'p'")
        wrong = "VPWR" if kind == "n" else "VGND"
        if wrong in nets:
            raise ValueError(f"{self.name}: a {kind}fet column cannot be on {wrong}")
        contacts = [not net.startswith("~") for net in nets]
        inner = contacts[1:-1]
        if pitches is None:
            pitches = [CONTACTED_PITCH if contacted else STACKED_PITCH for contacted in inner]
        if len(pitches) != len(gates) - 1:
            raise ValueError(f"{self.name}: {len(gates)} gates need {len(gates) - 1} pitches")

        # refuse pitches under the rules
        for pitch, contacted, net in zip(pitches, inner, nets[1:-1]):
            if dbu(pitch) % 10:
                raise ValueError(f"{self.name}: pitch {pitch} um is off the 10 nm grid")
            least = STAGGERED_PITCH if contacted else STACKED_PITCH
            if round(pitch, 3) < least:
                what = "contacted" if contacted else "stacked"
                raise ValueError(f"{self.name}: {what} gate pitch {pitch} um across {net} is under {least} um")
        for end in ends:
            if round(end, 3) < END_CONTACT:
                raise ValueError(f"{self.name}: end contact {end} um from its gate is under {END_CONTACT} um")

        # place gates and columns
        gate_x = [round(x, 3)]
        for pitch in pitches:
            gate_x.append(round(gate_x[-1] + pitch, 3))
        columns = [round(gate_x[0] - ends[0], 3)]
        columns += [round((left + right) / 2, 3) for left, right in zip(gate_x, gate_x[1:])]
        columns.append(round(gate_x[-1] + ends[1], 3))
        for index, position in (at or {}).items():
            if not 0 < index < len(columns) - 1:
                raise ValueError(f"{self.name}: only an inner column can be moved, not column {index}")
            columns[index] = round(position, 3)

        # keep the outer gates and the diffusion off the cell's sides
        for gate in (gate_x[0], gate_x[-1]):
            margin = round(min(gate, self.width - gate), 3)
            if margin < GATE_EDGE:
                raise ValueError(f"{self.name}: the outermost gate at x {gate} um lies {margin} um from the "
                                 f"cell edge, under {GATE_EDGE} um")
        end = RULES["licon.size"] / 2 + RULES["licon.diff_enclosure_end"]
        left, right = round(columns[0] - end, 3), round(columns[-1] + end, 3)
        if left < DIFF_EDGE or round(self.width - right, 3) < DIFF_EDGE:
            raise ValueError(f"{self.name}: diffusion from x {left} to {right} um comes within {DIFF_EDGE} um "
                             f"of the cell edge")
        for other in self.islands:
            if other.half == half and other.kind == kind:
                gap = max(other.diff[0] - right, left - other.diff[2])
                if round(gap, 3) < RULES["diff.space"]:
                    raise ValueError(f"{self.name}: island from x {left} to {right} um of half {half} lies within "
                                     f"{RULES['diff.space']} um of the one from {other.diff[0]} to {other.diff[2]}")

        canvas = self.halves[half]
        window = (LICON_LOWEST, LICON_BELOW_PADS) if kind == "n" else (LICON_ABOVE_PADS, LICON_HIGHEST)
        # Contacts sit as near their rail as the rail li1 allows, to leave room for the pad rows.
        drawn = fet(canvas, kind, 0, y0, width, len(gates), contacts=contacts, window=window,
                    gates=gate_x, columns=columns, align="low" if kind == "n" else "high")

        # supply straps to the rails
        supply = "VGND" if kind == "n" else "VPWR"
        size = RULES["licon.size"]
        for column, net in zip(columns, nets):
            if net == supply:
                edge = drawn["licon_rows"][0] if kind == "n" else drawn["licon_rows"][-1]
                rail = 0.0 if kind == "n" else ROW
                canvas.box("li1", column - size / 2, rail, column + size / 2, edge)

        island = Island(half, kind, list(nets), gate_x, list(gates), columns,
                        (left, y0, right, round(y0 + width, 3)), drawn["licon_rows"])
        self.islands.append(island)
        for gate, net in zip(gate_x, gates):
            self.gates.setdefault((half, dbu(gate)), []).append((kind, net, y0, round(y0 + width, 3)))
        return island

    def bridge(self, half, first, second, row="mid"):
        """Tie the gates at first and second, of one net, with a poly bar along a pad row."""
        if row not in ROWS:
            raise ValueError(f"{self.name}: pad row must be one of {', '.join(ROWS)}, not {row!r}")
        for x in (first, second):
            if (half, dbu(x)) not in self.gates:
                raise ValueError(f"{self.name}: no gate at x {x} um of half {half}")
        nets = {net for x in (first, second) for _, net, _, _ in self.gates[(half, dbu(x))]}
        if len(nets) != 1:
            raise ValueError(f"{self.name}: a bridge cannot tie gates {sorted(nets)}")
        low, high = sorted((dbu(first), dbu(second)))
        self.bridges.append((half, low, high, row))

    def contact(self, half, x, row="mid", horizontal=False):
        """Contact the gate poly at x, or a bridge through x, to a li1 pad in one of the fixed pad rows."""
        if row not in ROWS:
            raise ValueError(f"{self.name}: pad row must be one of {', '.join(ROWS)}, not {row!r}")
        on_bridge = any(h == half and low <= dbu(x) <= high and r == row for h, low, high, r in self.bridges)
        on_join = dbu(x) in self.joins and (1 - half, dbu(x)) in self.gates
        on_jumper = dbu(x) in self.jumpers
        if (half, dbu(x)) not in self.gates and not on_bridge and not on_join and not on_jumper:
            raise ValueError(f"{self.name}: no gate, bridge, join or jumper at x {x} um of half {half}")
        if (half, dbu(x)) in self.contacts:
            raise ValueError(f"{self.name}: the gate at x {x} um of half {half} has a pad already")
        canvas = self.halves[half]
        size = RULES["licon.size"]
        y = ROWS[row]
        canvas.centred("licon1", x, y, size, size)
        canvas.centred("poly", x, y, PAD_POLY, size + 2 * RULES["licon.poly_enclosure_end"])
        reach = size + 2 * RULES["li1.licon_enclosure_end"]
        if horizontal:
            canvas.centred("li1", x, y, reach, size)
        else:
            canvas.centred("li1", x, y, size, reach)
        self.contacts[(half, dbu(x))] = row

    def join(self, x):
        """Run the gate poly at x across the VPWR rail, joining both halves."""
        self.joins.add(dbu(x))

    def jumper(self, x):
        """Carry a net across the VPWR rail on a poly line between a pad in each half, with no gate on it."""
        self.jumpers.add(dbu(x))

    # wiring
    def li(self, half, *points, width=None):
        self._path("li1", half, points, width or RULES["li1.width"])

    def met1(self, half, *points, width=None):
        self._path("met1", half, points, width or RULES["met1.width"])

    def _path(self, layer, half, points, width):
        canvas = self.halves[half]
        if len(points) == 1:
            points = points * 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if dbu(x1) != dbu(x2) and dbu(y1) != dbu(y2):
                raise ValueError(f"{self.name}: {layer} path bends off the axes between {points}")
            canvas.box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                       max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def mcon(self, half, x, y, horizontal=True):
        """Drop from li1 to met1 at x, y, with the met1 pad along the wire."""
        via_stack(self.halves[half], x, y, top="met1", horizontal=horizontal)

    def pin(self, net, half, x, y):
        """Mark an access point of port net on li1 at a point of the 0.34 um track grid."""
        if net not in self.ports:
            raise ValueError(f"{self.name}: {net} is not a port")
        if not (on_grid(x) and on_grid(y)):
            raise ValueError(f"{self.name}: the {net} pin at {x}, {y} um is off the 0.34 um track grid")
        self.pins.setdefault(net, []).append((half, x, y))

    # frame
    def finish(self):
        unpinned = [net for net in self.ports if net not in SUPPLY_PORTS and net not in self.pins]
        if unpinned:
            raise ValueError(f"{self.name}: ports {', '.join(unpinned)} have no pin")
        self._poly()
        self._frame()
        self._pins()
        self._check()
        if self.islands:
            self._connectivity()
        return self.cell

    def _poly(self):
        half_length = RULES["poly.width"] / 2
        size = RULES["licon.size"]

        # keep every pad clear of the diffusion of its own kind
        for (half, x), row in self.contacts.items():
            pad = (x * DBU - size / 2, ROWS[row] - size / 2, x * DBU + size / 2, ROWS[row] + size / 2)
            for island in self.islands:
                if island.half != half:
                    continue
                space = RULES["licon.poly_diff_space" if island.kind == "n" else "licon.poly_pdiff_space"]
                if distance(pad, island.diff) < space:
                    raise ValueError(f"{self.name}: the gate pad at x {x * DBU:.3f} um in row {row} of half {half} "
                                     f"lies within {space} um of {island.kind} diffusion")

        # draw each gate column from its diffusion to its pad
        spans = {}
        for (half, x), gates in self.gates.items():
            nets = {net for _, net, _, _ in gates}
            if len(nets) != 1:
                raise ValueError(f"{self.name}: the gate at x {x * DBU:.3f} um of half {half} has nets {sorted(nets)}")
            lows = [y0 for _, _, y0, _ in gates]
            highs = [y1 for _, _, _, y1 in gates]
            rows = [ROWS[r] for h, low, high, r in self.bridges if h == half and x in (low, high)]
            if (half, x) in self.contacts:
                rows.append(ROWS[self.contacts[(half, x)]])
            spans[(half, x)] = (min(lows + rows), max(highs + rows), nets.pop())
        for (half, x), (low, high, _) in spans.items():
            if high > low:
                self.halves[half].box("poly", x * DBU - half_length, low, x * DBU + half_length, high)
        for half, low, high, row in self.bridges:
            y = ROWS[row]
            bar = (low * DBU - half_length, y - half_length, high * DBU + half_length, y + half_length)
            self._clear_of_diffusion(half, bar, f"the bridge from x {low * DBU:.3f} to {high * DBU:.3f} um")
            self.halves[half].box("poly", *bar)
        # A join may end on a lone pad in one half, which carries a net across the rail to the gate
        # of the other half.
        for x in self.joins:
            for half in (0, 1):
                if (half, x) not in spans and (half, x) in self.contacts and (1 - half, x) in spans:
                    y = ROWS[self.contacts[(half, x)]]
                    spans[(half, x)] = (y, y, spans[(1 - half, x)][2])
            if (0, x) not in spans or (1, x) not in spans:
                raise ValueError(f"{self.name}: x {x * DBU:.3f} um has no gate in both halves to join")
            if spans[(0, x)][2] != spans[(1, x)][2]:
                raise ValueError(f"{self.name}: the join at x {x * DBU:.3f} um ties {spans[(0, x)][2]} "
                                 f"to {spans[(1, x)][2]}")
            for half, top in ((0, spans[(0, x)][1]), (1, spans[(1, x)][1])):
                # The join starts past its own gate's end cap, so only other diffusion is found.
                path = (x * DBU - half_length, top + RULES["poly.endcap"], x * DBU + half_length, ROW)
                self._clear_of_diffusion(half, path, f"the join at x {x * DBU:.3f} um")
            self.canvas.box("poly", x * DBU - half_length, spans[(0, x)][1], x * DBU + half_length,
                            HEIGHT - spans[(1, x)][1])

        # jumpers between their two pads
        for x in self.jumpers:
            if (0, x) in spans or (1, x) in spans or x in self.joins:
                raise ValueError(f"{self.name}: the jumper at x {x * DBU:.3f} um runs through a gate")
            if (0, x) not in self.contacts or (1, x) not in self.contacts:
                raise ValueError(f"{self.name}: the jumper at x {x * DBU:.3f} um needs a pad in both halves")
            for half in (0, 1):
                low = ROWS[self.contacts[(half, x)]]
                path = (x * DBU - half_length, low, x * DBU + half_length, ROW)
                self._clear_of_diffusion(half, path, f"the jumper at x {x * DBU:.3f} um")
            self.canvas.box("poly", x * DBU - half_length, ROWS[self.contacts[(0, x)]], x * DBU + half_length,
                            HEIGHT - ROWS[self.contacts[(1, x)]])

        # keep every pad a poly space from other poly
        poly = db.Region(self.cell.shapes(self.canvas.layer("poly"))).merged()
        pads = db.Region()
        for (half, x), row in self.contacts.items():
            y = self.y(half, ROWS[row])
            pads.insert(db.Box(x - dbu(PAD_POLY / 2), dbu(y) - dbu(PAD_POLY / 2),
                               x + dbu(PAD_POLY / 2), dbu(y) + dbu(PAD_POLY / 2)))
        near = poly.space_check(dbu(RULES["poly.space"])).polygons().interacting(pads.sized(dbu(RULES["poly.space"])))
        if not near.is_empty():
            box = near.bbox()
            raise ValueError(f"{self.name}: a gate pad lies within {RULES['poly.space']} um of other poly near "
                             f"x {box.center().x * DBU:.3f}, y {box.center().y * DBU:.3f} um")

    def _clear_of_diffusion(self, half, box, what):
        """Refuse poly in box that comes within poly.diff_space of diffusion, where it would add a device."""
        space = RULES["poly.diff_space"]
        for island in self.islands:
            if island.half == half and distance(box, island.diff) < space:
                raise ValueError(f"{self.name}: {what} in half {half} runs within {space} um of "
                                 f"{island.kind} diffusion")

    def _frame(self):
        canvas, width = self.canvas, self.width

        # rails
        for y, net in ((0.0, "VGND"), (ROW, "VPWR"), (HEIGHT, "VGND")):
            canvas.box("li1", 0, y - LI_RAIL_WIDTH / 2, width, y + LI_RAIL_WIDTH / 2)
            canvas.box("met1", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            canvas.box("met1.pin", 0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            canvas.label("met1.label", net, width / 2, y)
            for site in range(self.sites):
                size = RULES["mcon.size"]
                canvas.centred("mcon", (site + 0.5) * SITE_WIDTH, y, size, size)

        # markers
        canvas.box("areaid.standardc", 0, 0, width, HEIGHT)
        canvas.box("prBoundary", 0, 0, width, HEIGHT)

        if self.taps:
            for half in self.halves:
                half.box("psdm", 0, -BAND_OVERHANG, width, TAP_PSDM_TOP)
            canvas.box("nsdm", 0, ROW - TAP_NSDM_HALF, width, ROW + TAP_NSDM_HALF)
            canvas.box("nwell", 0, NWELL_BOTTOM, width, HEIGHT - NWELL_BOTTOM)
            return

        # wells and bands of a logic cell
        size = RULES["li1.width"]
        canvas.box("nwell", 0, NWELL_BOTTOM, width, HEIGHT - NWELL_BOTTOM)
        canvas.centred("nwell.pin", width / 2, ROW, size, size)
        canvas.label("nwell.label", "VPB", width / 2, ROW)
        canvas.centred("pwell.pin", width / 2, 0.0, size, size)
        canvas.label("pwell.label", "VNB", width / 2, 0.0)
        canvas.box("psdm", 0, IMPLANT_SPLIT, width, HEIGHT - IMPLANT_SPLIT)
        for index, half in enumerate(self.halves):
            half.box("nsdm", 0, -BAND_OVERHANG, width, IMPLANT_SPLIT)
            if self.islands:
                half.box("lvtn", 0, -BAND_OVERHANG, width, LVTN_TOP)

            # one npc band over every pad row in use, always holding the mid row
            rows = {ROWS[row] for (h, _), row in self.contacts.items() if h == index}
            if rows:
                rows.add(ROWS["mid"])
                half.box("npc", 0, min(rows) - NPC_HALF, width, max(rows) + NPC_HALF)

    def _pins(self):
        """Square each access point on li1, once its point touches li1 drawn for the net."""
        wires = db.Region(self.cell.shapes(self.canvas.layer("li1"))).merged()
        size = RULES["li1.width"]
        for net, places in self.pins.items():
            for half, x, y in places:
                square = db.Box(dbu(x - size / 2), dbu(self.y(half, y) - size / 2), dbu(x + size / 2),
                                dbu(self.y(half, y) + size / 2))
                if wires.interacting(db.Region(square)).is_empty():
                    raise ValueError(f"{self.name}: the {net} pin at {x}, {y} um of half {half} touches no li1")
                canvas = self.halves[half]
                canvas.centred("li1", x, y, size, size)
                canvas.centred("li1.pin", x, y, size, size)
                canvas.label("li1.label", net, x, y)

    def _check(self):
        """Keep every drawn shape within the cell's sides."""
        for layer in ("diff", "tap", "poly", "li1", "mcon", "met1", "npc", "lvtn", "nsdm", "psdm"):
            region = db.Region(self.cell.shapes(self.canvas.layer(layer)))
            if region.is_empty():
                continue
            bbox = region.bbox()
            if bbox.left < 0 or bbox.right > dbu(self.width):
                raise ValueError(f"{self.name}: {layer} reaches past the cell's sides ({bbox})")

    def _connectivity(self):
        """Hold the island, gate and pin names to the nets that the drawn wiring makes."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        layers = {name: l2n.make_layer(self.layout.layer(*LAYERS[name]), name)
                  for name in ("poly", "licon1", "li1", "mcon", "met1")}
        for layer in layers.values():
            l2n.connect(layer)
        for lower, upper in (("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1")):
            l2n.connect(layers[lower], layers[upper])
        l2n.extract_netlist()

        # probe every named point
        probes = []
        for island in self.islands:
            for x, net in zip(island.columns, island.nets):
                if not net.startswith("~"):
                    probes.append((net, "li1", island.half, x, island.rows[0], f"{island.kind} column at x {x} um"))
            middle = (island.diff[1] + island.diff[3]) / 2
            for x, net in zip(island.gates, island.gate_nets):
                probes.append((net, "poly", island.half, x, middle, f"{island.kind} gate at x {x} um"))
        for net, places in self.pins.items():
            for half, x, y in places:
                probes.append((net, "li1", half, x, y, f"pin at x {x}, y {y} um"))
        found = {}
        names = {}
        for name, layer, half, x, y, where in probes:
            net = l2n.probe_net(layers[layer], db.DPoint(x, self.y(half, y)))
            if net is None:
                raise ValueError(f"{self.name}: nothing drawn on {layer} at the {where} of half {half} ({name})")
            if layer == "poly" and l2n.shapes_of_net(net, layers["li1"], True).is_empty():
                raise ValueError(f"{self.name}: the {where} of half {half} ({name}) reaches no contact")
            found.setdefault(name, {}).setdefault(net.cluster_id, f"{where} of half {half}")
            names.setdefault(net.cluster_id, {}).setdefault(name, f"{where} of half {half}")
        for net, named in names.items():
            if len(named) > 1:
                listed = "; ".join(f"{name} at the {where}" for name, where in sorted(named.items()))
                raise ValueError(f"{self.name}: one drawn net joins {listed}")
        for name, nets in found.items():
            # The two VGND rails are separate pieces that the row joins.
            if len(nets) > (2 if name == "VGND" else 1):
                listed = "; ".join(sorted(nets.values()))
                raise ValueError(f"{self.name}: {name} is drawn in {len(nets)} pieces, at the {listed}")


def tap_cell(layout, name="TAP", sites=2):
    """The well and substrate tie: a ptap under each VGND rail and an ntap under VPWR."""
    cell = Cell(layout, name, sites, ["VGND", "VPWR"], taps=True)
    centre = cell.width / 2
    size = RULES["li1.width"]
    for canvas in cell.halves:
        tap(canvas, "ptap", centre - 0.125, 0.19, centre + 0.125, 0.6)
        canvas.box("li1", centre - size / 2, 0, centre + size / 2, 0.3)
    tap(cell.canvas, "ntap", centre - 0.205, ROW - 0.145, centre + 0.205, ROW + 0.145)
    return cell
