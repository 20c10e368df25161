from dataclasses import dataclass

import klayout.db as db

from . import tech

TRACK = 300      # nm, Metal2 and Metal3 wire width
PITCH = 600      # nm, track pitch
VIA = 190        # nm, Via1 and Via2 size
MIN_TRACK = 1200 # nm, shortest channel track, so a pin fits on it


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(tech.layer(layout, name)).insert(db.Box(left, bottom, right, top))


def via1(cell, layout, x, y):
    """Via1 at (x, y) with Metal1 and Metal2 pads that enclose it on two sides by 0.05 um."""
    half = VIA // 2
    box(cell, layout, "Via1", x - half, y - half, x + half, y + half)
    box(cell, layout, "Metal1", x - half - 10, y - half - 50, x + half + 10, y + half + 50)
    box(cell, layout, "Metal2", x - half - 50, y - half - 50, x + half + 50, y + half + 50)


def _stacked(cell, layout, cut, metals, x, y):
    """A square cut with pads enclosing it by 0.05 um on every side."""
    half = VIA // 2
    box(cell, layout, cut, x - half, y - half, x + half, y + half)
    for metal in metals:
        box(cell, layout, metal, x - half - 50, y - half - 50, x + half + 50, y + half + 50)


def via2(cell, layout, x, y):
    _stacked(cell, layout, "Via2", ("Metal2", "Metal3"), x, y)


def hwire(cell, layout, name, x0, x1, y, width=TRACK):
    box(cell, layout, name, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)


def vwire(cell, layout, name, x, y0, y1, width=TRACK):
    box(cell, layout, name, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def pin(cell, layout, metal, net, area):
    """Pin shape and label on the same metal, in the top cell."""
    cell.shapes(tech.layer(layout, f"{metal}.pin")).insert(area)
    label = db.Text(net, db.Trans(area.center().x, area.center().y))
    cell.shapes(tech.layer(layout, f"{metal}.text")).insert(label)


def side_pin(cell, layout, metal, net, outline, side, xs, y, width):
    """A wire from the outermost of xs to the left or right edge of outline, with a 1 um pin at its end."""
    if side == "left":
        hwire(cell, layout, metal, outline.left, min(xs), y, width)
        area = db.Box(outline.left, y - width // 2, outline.left + tech.nm(1.0), y + width // 2)
    else:
        hwire(cell, layout, metal, max(xs), outline.right, y, width)
        area = db.Box(outline.right - tech.nm(1.0), y - width // 2, outline.right, y + width // 2)
    pin(cell, layout, metal, net, area)


def via3(cell, layout, x, y):
    _stacked(cell, layout, "Via3", ("Metal3", "Metal4"), x, y)


def tap(cell, layout, x, y):
    """Metal1 to Metal3 at one point, for a ring's rail; returns the Metal3 pad."""
    via1(cell, layout, x, y)
    via2(cell, layout, x, y)
    box(cell, layout, "Metal2", x - 195, y - 195, x + 195, y + 195)     # 0.144 um2 at least
    half = VIA // 2 + 50
    return db.Box(x - half, y - half, x + half, y + half)


# CHANNEL

@dataclass(frozen=True)
class Terminal:
    net: str
    x: int                       # nm, centre of the Metal3 drop
    y: int                       # nm, where the drop leaves its cell


def channel(cell, layout, terminals, bottom, top, order=None, widths=None, shared=()):
    """Metal4 tracks across a horizontal channel, Metal3 drops from both sides.

    Each net has a track of its own, in the given order from the bottom, except that a net in
    shared may run on the track of earlier shared nets whose spans it clears. Returns net -> track
    y and the drops drawn. Drops of different nets that would touch are refused."""
    nets = order or sorted({terminal.net for terminal in terminals})
    if {terminal.net for terminal in terminals} - set(nets):
        raise ValueError("the track order leaves out nets that have terminals")
    widths = {net: (widths or {}).get(net, TRACK) for net in nets}
    space = tech.nm(tech.rule("Mn_b"))
    spans = {net: _span([terminal.x for terminal in terminals if terminal.net == net], space) for net in nets}
    rows = []                    # per track: its nets
    for net in nets:
        joined = False
        if net in shared and widths[net] == TRACK:
            for row in rows:
                if all(other in shared and widths[other] == TRACK and _clear(spans[net], spans[other])
                       for other in row):
                    row.append(net)
                    joined = True
                    break
        if not joined:
            rows.append([net])
    tracks = {}
    cursor = bottom + PITCH - TRACK // 2
    for row in rows:
        width = max(widths[net] for net in row)
        for net in row:
            tracks[net] = cursor + width // 2
        cursor += width + PITCH - TRACK
    if rows and cursor + TRACK // 2 > top:
        raise ValueError(f"{len(rows)} tracks do not fit a channel of {(top - bottom) / 1000:g} um")

    drops = []
    for terminal in terminals:
        track_y = tracks[terminal.net]
        low, high = sorted((terminal.y, track_y))
        drops.append((terminal.net, db.Box(terminal.x - TRACK // 2, low - 145, terminal.x + TRACK // 2, high + 145)))
    for index, (net, drop) in enumerate(drops):
        for other, box_ in drops[index + 1:]:
            if other != net and drop.enlarged(space - 5, space - 5).overlaps(box_):
                raise ValueError(f"drops of {net} and {other} touch at x = {drop.center().x / 1000:g} um")

    for (net, drop), terminal in zip(drops, terminals):
        cell.shapes(tech.layer(layout, "Metal3")).insert(drop)
        via3(cell, layout, terminal.x, tracks[net])
    for net, track_y in tracks.items():
        xs = [terminal.x for terminal in terminals if terminal.net == net]
        if xs:
            hwire(cell, layout, "Metal4", min(xs) - 150, max(max(xs) + 150, min(xs) + MIN_TRACK), track_y,
                  widths[net])
    return tracks, drops


def _span(xs, space):
    """x extent of a net's Metal4 track with its via pads, widened by the metal space; None if unused."""
    if not xs:
        return None
    return (min(xs) - 150 - space, max(max(xs) + 150, min(xs) + MIN_TRACK) + space)


def _clear(one, other):
    return one is None or other is None or one[1] <= other[0] or other[1] <= one[0]


def bridge(cell, layout, x, low, high):
    """Metal3 between two Metal4 tracks of one net at x, a via at each end."""
    via3(cell, layout, x, low)
    via3(cell, layout, x, high)
    drop = db.Box(x - TRACK // 2, low - 145, x + TRACK // 2, high + 145)
    cell.shapes(tech.layer(layout, "Metal3")).insert(drop)
    return drop
