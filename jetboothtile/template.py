"""Double-height cell template"""

import klayout.db as db

from .pcells import Canvas, fet, tap, via_stack
from .tech import RULES, dbu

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
GATE_ROW = 3
NPC_HALF = 0.185

# implant and threshold bands reach past the outline so that the bands of abutting rows overlap
BAND_OVERHANG = 0.19
TAP_PSDM_TOP = 0.725
TAP_NSDM_HALF = 0.27

# contact centres that keep source and drain li1 one space from the rail li1
LICON_LOWEST = LI_RAIL_WIDTH / 2 + RULES["li1.space"] + RULES["li1.licon_enclosure_end"] + RULES["licon.size"] / 2
LICON_HIGHEST = ROW - LICON_LOWEST

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")

# one contacted gate pitch is two track pitches
PITCH = 2 * GRID


def track(index):
    """Centre of track index on the 0.34 um grid."""
    return OFFSET + GRID * index


class Cell:
    """A double-height cell: two rows merged about the VPWR rail, the upper one mirrored.

    Devices and routes are placed in half-local coordinates: half 0 is the lower row, and half 1
    is drawn mirrored about y = 2.72, so a track j of half 1 lies at 5.44 - track(j).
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
        self.gates = {}
        self.spans = {}
        self.contacts = set()
        self.joins = set()
        self.pins = {}
        self.has_fets = False

    # grid
    def x(self, k):
        return OFFSET + GRID * k

    def y(self, half, j):
        local = track(j)
        return local if half == 0 else HEIGHT - local

    # devices
    def island(self, half, kind, k, nets, gates, width):
        """Place a run of fets with shared diffusion.

        nets are the source and drain nets at columns k, k + 2, ...; a net that starts with '~'
        is an uncontacted node between stacked gates. gates are the gate nets at k + 1, k + 3, ...
        """
        if len(nets) != len(gates) + 1:
            raise ValueError(f"{self.name}: {len(gates)} gates need {len(gates) + 1} source and drain nets")
        if k < 1 or k % 2 != 1:
            raise ValueError(f"{self.name}: an island starts on an odd column of at least 1, not {k}")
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
        last = k + 2 * len(gates)
        for first, end in self.spans.get((half, kind), []):
            if k <= end + 1 and last >= first - 1:
                raise ValueError(f"{self.name}: island on columns {k}..{last} of half {half} overlaps "
                                 f"or touches the one on {first}..{end}")
        self.spans.setdefault((half, kind), []).append((k, last))
        canvas = self.halves[half]
        contacts = [not net.startswith("~") for net in nets]
        window = (LICON_LOWEST, ROW) if kind == "n" else (0.0, LICON_HIGHEST)
        drawn = fet(canvas, kind, self.x(k), y0, width, len(gates), pitch=PITCH, contacts=contacts, window=window)
        self.has_fets = True

        # supply straps to the rails
        supply = "VGND" if kind == "n" else "VPWR"
        size = RULES["licon.size"]
        for index, net in enumerate(nets):
            if net == supply:
                x = self.x(k + 2 * index)
                edge = drawn["licon_rows"][0] if kind == "n" else drawn["licon_rows"][-1]
                rail = 0.0 if kind == "n" else ROW
                canvas.box("li1", x - size / 2, rail, x + size / 2, edge)

        for index, gate in enumerate(gates):
            column = k + 1 + 2 * index
            self.gates.setdefault((half, column), []).append((kind, gate, y0, y0 + width))
        return drawn

    def contact(self, half, k, j=GATE_ROW):
        """Contact the gate poly of column k to a li1 pad on track j."""
        if (half, k) not in self.gates:
            raise ValueError(f"{self.name}: no gate at half {half} column {k}")
        canvas = self.halves[half]
        size = RULES["licon.size"]
        x, y = self.x(k), track(j)
        canvas.centred("licon1", x, y, size, size)
        canvas.centred("poly", x, y, size + 2 * RULES["licon.poly_enclosure"],
                       size + 2 * RULES["licon.poly_enclosure_end"])
        canvas.centred("li1", x, y, size, size + 2 * RULES["li1.licon_enclosure_end"])
        self.contacts.add((half, k, j))

    def join(self, k):
        """Run the gate poly of column k across the VPWR rail, joining both halves."""
        self.joins.add(k)

    # wiring
    def li(self, half, *points, width=None):
        self._path("li1", half, points, width or RULES["li1.width"])

    def met1(self, half, *points, width=None):
        self._path("met1", half, points, width or RULES["met1.width"])

    def _path(self, layer, half, points, width):
        canvas = self.halves[half]
        coords = [(self.x(k), track(j)) for k, j in points]
        if len(coords) == 1:
            coords = coords * 2
        for (x1, y1), (x2, y2) in zip(coords, coords[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: {layer} path bends off the grid between {points}")
            canvas.box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                       max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def mcon(self, half, k, j, horizontal=True):
        """Drop from li1 to met1 at column k, track j, with the met1 pad along the wire."""
        via_stack(self.halves[half], self.x(k), track(j), top="met1", horizontal=horizontal)

    def pin(self, net, half, k, j):
        """Mark the li1 at column k, track j as the access point of port net."""
        if net not in self.ports:
            raise ValueError(f"{self.name}: {net} is not a port")
        canvas = self.halves[half]
        size = RULES["li1.width"]
        x, y = self.x(k), track(j)
        canvas.centred("li1.pin", x, y, size, size)
        canvas.label("li1.label", net, x, y)
        self.pins.setdefault(net, []).append((x, self.y(half, j)))

    # frame
    def finish(self):
        unpinned = [net for net in self.ports if net not in SUPPLY_PORTS and net not in self.pins]
        if unpinned:
            raise ValueError(f"{self.name}: ports {', '.join(unpinned)} have no pin")
        self._poly()
        self._frame()
        self._check()
        return self.cell

    def _poly(self):
        half_length = RULES["poly.width"] / 2
        for half, k, j in self.contacts:
            for kind, _, y0, y1 in self.gates[(half, k)]:
                space = RULES["licon.poly_diff_space" if kind == "n" else "licon.poly_pdiff_space"]
                reach = RULES["licon.size"] / 2 + space
                if round(track(j) + reach, 3) > y0 and round(track(j) - reach, 3) < y1:
                    raise ValueError(f"{self.name}: the gate contact on track {j} of column {k} lies within "
                                     f"{space} um of its {kind}fet's diffusion")
        spans = {}
        for (half, k), gates in self.gates.items():
            nets = {gate for _, gate, _, _ in gates}
            if len(nets) != 1:
                raise ValueError(f"{self.name}: column {k} of half {half} has gates {sorted(nets)}")
            lows = [y0 for _, _, y0, _ in gates]
            highs = [y1 for _, _, _, y1 in gates]
            for contact_half, column, j in self.contacts:
                if (contact_half, column) == (half, k):
                    lows.append(track(j))
                    highs.append(track(j))
            spans[(half, k)] = (min(lows), max(highs), nets.pop())
        for (half, k), (low, high, _) in spans.items():
            if high > low:
                x = self.x(k)
                self.halves[half].box("poly", x - half_length, low, x + half_length, high)
        for k in self.joins:
            if (0, k) not in spans or (1, k) not in spans:
                raise ValueError(f"{self.name}: column {k} has no gate in both halves to join")
            if spans[(0, k)][2] != spans[(1, k)][2]:
                raise ValueError(f"{self.name}: column {k} joins {spans[(0, k)][2]} to {spans[(1, k)][2]}")
            x = self.x(k)
            self.canvas.box("poly", x - half_length, spans[(0, k)][1], x + half_length, HEIGHT - spans[(1, k)][1])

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
            if self.has_fets:
                half.box("lvtn", 0, -BAND_OVERHANG, width, LVTN_TOP)
            for j in sorted({j for h, _, j in self.contacts if h == index}):
                half.box("npc", 0, track(j) - NPC_HALF, width, track(j) + NPC_HALF)

    def _check(self):
        """Keep every drawn shape within the cell's sides, and every pin on li1."""
        wires = db.Region(self.cell.shapes(self.canvas.layer("li1"))).merged()
        pins = db.Region(self.cell.shapes(self.canvas.layer("li1.pin")))
        bare = pins - wires
        if not bare.is_empty():
            raise ValueError(f"{self.name}: a pin has no li1 under it at {bare.bbox()}")
        for layer in ("diff", "tap", "poly", "li1", "mcon", "met1", "npc", "lvtn", "nsdm", "psdm"):
            region = db.Region(self.cell.shapes(self.canvas.layer(layer)))
            if region.is_empty():
                continue
            bbox = region.bbox()
            if bbox.left < 0 or bbox.right > dbu(self.width):
                raise ValueError(f"{self.name}: {layer} reaches past the cell's sides ({bbox})")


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
