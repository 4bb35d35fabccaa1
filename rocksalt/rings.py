"""Guard rings and inner tap strips: ptap to VSS in the substrate, ntap to VDD in the NWell."""

import klayout.db as db

from . import layers

CONT = 0.16
CONT_PITCH = 0.40
PSD_OVER = 0.10  # pSD past a ptap's Activ

# kind: Activ width of a ring or strip
WIDTH = {"ptap": 0.60, "ntap": 1.00}  # ntap at 1 um for the NWell rules around it


def _dbu(box):
    return box.to_itype(0.001)


def _layer(layout, cell, spec):
    return cell.shapes(layout.layer(*spec))


def _contacts(shapes, strip):
    """One row of contacts along the long axis of a strip."""
    horizontal = strip.width() >= strip.height()
    length = strip.width() if horizontal else strip.height()
    count = max(1, int((length - 2 * 0.1 - CONT) / CONT_PITCH) + 1)
    used = (count - 1) * CONT_PITCH + CONT
    start = (length - used) / 2
    centre = strip.center()
    for i in range(count):
        offset = start + i * CONT_PITCH + CONT / 2
        if horizontal:
            x, y = strip.left + offset, centre.y
        else:
            x, y = centre.x, strip.bottom + offset
        shapes.insert(_dbu(db.DBox(x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)))


def ring(cell, layout, inner, kind):
    """A closed tap loop of constant width around inner (a DBox in um); returns the outer box."""
    width = WIDTH[kind]
    outer = inner.enlarged(width, width)
    loop = db.Region(_dbu(outer)) - db.Region(_dbu(inner))
    _layer(layout, cell, layers.ACTIV).insert(loop)
    _layer(layout, cell, layers.METAL1).insert(loop)
    if kind == "ptap":
        implant = (db.Region(_dbu(outer.enlarged(PSD_OVER, PSD_OVER)))
                   - db.Region(_dbu(inner.enlarged(-PSD_OVER, -PSD_OVER))))
        _layer(layout, cell, layers.PSD).insert(implant)

    contacts = _layer(layout, cell, layers.CONT)
    _contacts(contacts, db.DBox(outer.left, outer.bottom, outer.right, inner.bottom))
    _contacts(contacts, db.DBox(outer.left, inner.top, outer.right, outer.top))
    _contacts(contacts, db.DBox(outer.left, inner.bottom + 0.2, inner.left, inner.top - 0.2))
    _contacts(contacts, db.DBox(inner.right, inner.bottom + 0.2, outer.right, inner.top - 0.2))
    return outer


def tap_strip(cell, layout, strip, kind):
    """A straight tap strip inside an array, tied by the Metal2 rail that crosses it."""
    _layer(layout, cell, layers.ACTIV).insert(_dbu(strip))
    _layer(layout, cell, layers.METAL1).insert(_dbu(strip))
    if kind == "ptap":
        _layer(layout, cell, layers.PSD).insert(_dbu(strip.enlarged(PSD_OVER, PSD_OVER)))
    _contacts(_layer(layout, cell, layers.CONT), strip)
