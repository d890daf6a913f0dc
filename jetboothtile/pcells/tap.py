"""Well and substrate tap"""

import math

from ..tech import RULES


def tap(canvas, kind, x1, y1, x2, y2):
    """Draw a ptap (substrate) or ntap (nwell) over the box, contacted to li1."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tap kind must be 'ptap' or 'ntap', not {kind!r}")
    size = RULES["licon.size"]
    enclosure = RULES["licon.diff_enclosure"]
    end = RULES["licon.diff_enclosure_end"]
    long_end = RULES["licon.tap_enclosure_one_direction"]
    width, height = round(x2 - x1, 3), round(y2 - y1, 3)
    fits_tall = width >= round(size + 2 * enclosure, 3) and height >= round(size + 2 * long_end, 3)
    fits_wide = height >= round(size + 2 * enclosure, 3) and width >= round(size + 2 * long_end, 3)
    if not (fits_tall or fits_wide):
        raise ValueError(f"tap {width:.3f} x {height:.3f} um is too small for a contact")
    canvas.box("tap", x1, y1, x2, y2)

    # contacts in a column
    # A column narrower than the one-direction enclosure needs that enclosure at its ends instead.
    if round((width - size) / 2, 3) < long_end:
        end = long_end
    pitch = size + RULES["licon.space"]
    count = max(1, math.floor(round((height - 2 * end + RULES["licon.space"]) / pitch, 6)))
    xc = (x1 + x2) / 2
    yc = (y1 + y2) / 2
    span = (count - 1) * pitch
    rows = [yc - span / 2 + i * pitch for i in range(count)]
    for y in rows:
        canvas.centred("licon1", xc, y, size, size)
    li_end = RULES["li1.licon_enclosure_end"]
    canvas.box("li1", xc - size / 2, rows[0] - size / 2 - li_end, xc + size / 2, rows[-1] + size / 2 + li_end)

    # implant and well
    grow = RULES["implant.enclosure"]
    canvas.box("psdm" if kind == "ptap" else "nsdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    if kind == "ntap":
        grow = RULES["nwell.tap_enclosure"]
        canvas.box("nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    return {"x": xc, "rows": rows}
