import klayout.db as db

from . import tech

TRACK = 300      # nm, Metal2 and Metal3 wire width
PITCH = 600      # nm, track pitch
VIA = 190        # nm, Via1 and Via2 size


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(tech.layer(layout, name)).insert(db.Box(left, bottom, right, top))


def via1(cell, layout, x, y):
    """Via1 at (x, y) with Metal1 and Metal2 pads that enclose it on two sides by 0.05 um."""
    half = VIA // 2
    box(cell, layout, "Via1", x - half, y - half, x + half, y + half)
    box(cell, layout, "Metal1", x - half - 10, y - half - 50, x + half + 10, y + half + 50)
    box(cell, layout, "Metal2", x - half - 50, y - half - 50, x + half + 50, y + half + 50)


def via2(cell, layout, x, y):
    half = VIA // 2
    box(cell, layout, "Via2", x - half, y - half, x + half, y + half)
    box(cell, layout, "Metal2", x - half - 50, y - half - 50, x + half + 50, y + half + 50)
    box(cell, layout, "Metal3", x - half - 50, y - half - 50, x + half + 50, y + half + 50)


def hwire(cell, layout, name, x0, x1, y, width=TRACK):
    box(cell, layout, name, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)


def vwire(cell, layout, name, x, y0, y1, width=TRACK):
    box(cell, layout, name, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def pin(cell, layout, metal, net, area):
    """Pin shape and label on the same metal, in the top cell."""
    cell.shapes(tech.layer(layout, f"{metal}.pin")).insert(area)
    label = db.Text(net, db.Trans(area.center().x, area.center().y))
    cell.shapes(tech.layer(layout, f"{metal}.text")).insert(label)
