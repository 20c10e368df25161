import klayout.db as db

from . import tech

WIDTH = 600          # nm, active ring width
METAL = 400          # nm, Metal1 ring width
CONTACT = 160
CONTACT_PITCH = 500
IMPLANT = 100        # pSD beyond the ring's active
WELL = 400           # NWell beyond the ring's active


def ring(cell, layout, inner, kind):
    """Closed, contacted tap ring around box inner (nm): kind ptap or ntap.

    Returns the outer box of the ring's active."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind}")
    outer = inner.enlarged(WIDTH, WIDTH)
    active = db.Region(outer) - db.Region(inner)
    cell.shapes(tech.layer(layout, "Activ")).insert(active)

    # METAL1 AND CONTACTS
    margin = (WIDTH - METAL) // 2
    metal = db.Region(outer.enlarged(-margin, -margin)) - db.Region(inner.enlarged(margin, margin))
    cell.shapes(tech.layer(layout, "Metal1")).insert(metal)
    cont = tech.layer(layout, "Cont")
    offset = (WIDTH - CONTACT) // 2
    for y in (inner.bottom - WIDTH + offset, inner.top + offset):
        for x in _steps(outer.left + offset, outer.right - offset - CONTACT):
            cell.shapes(cont).insert(db.Box(x, y, x + CONTACT, y + CONTACT))
    for x in (inner.left - WIDTH + offset, inner.right + offset):
        for y in _steps(inner.bottom + offset + CONTACT_PITCH - CONTACT, inner.top - offset - CONTACT_PITCH):
            cell.shapes(cont).insert(db.Box(x, y, x + CONTACT, y + CONTACT))

    # IMPLANT OR WELL
    if kind == "ptap":
        implant = db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(inner.enlarged(-IMPLANT, -IMPLANT))
        cell.shapes(tech.layer(layout, "pSD")).insert(implant)
    else:
        cell.shapes(tech.layer(layout, "NWell")).insert(outer.enlarged(WELL, WELL))
    return outer


def metal_box(outer):
    margin = (WIDTH - METAL) // 2
    return outer.enlarged(-margin, -margin)


def _steps(start, stop):
    count = max(1, (stop - start) // CONTACT_PITCH + 1)
    span = stop - start
    if count == 1:
        return [start + span // 2 // tech.GRID * tech.GRID]
    step = span // (count - 1) // tech.GRID * tech.GRID
    return [start + index * step for index in range(count)]
