"""Guard rings and inner tap strips: ptap to VSS in the substrate, ntap to VDD in the NWell."""

import klayout.db as db

from . import layers

CONT = 0.16
CONT_PITCH = 0.40
CONT_END = 0.10  # contact to the end of its row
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
    count = max(1, int((length - 2 * CONT_END - CONT) / CONT_PITCH) + 1)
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


def pieces(strip, crossings):
    """The parts of strip left between the crossings, which cut it across its long axis."""
    horizontal = strip.width() >= strip.height()
    low, high = (strip.left, strip.right) if horizontal else (strip.bottom, strip.top)
    cuts = sorted((c.left, c.right) if horizontal else (c.bottom, c.top) for c in crossings)
    found = []
    for cut_low, cut_high in cuts + [(high, high)]:
        end = min(cut_low, high)
        if end - low >= CONT + 2 * CONT_END:
            if horizontal:
                found.append(db.DBox(low, strip.bottom, end, strip.top))
            else:
                found.append(db.DBox(strip.left, low, strip.right, end))
        low = max(low, cut_high)
    return found


def tap_strip(cell, layout, strip, kind, crossings=()):
    """A straight tap strip inside an array, tied by the Metal2 rail that crosses it."""
    _layer(layout, cell, layers.ACTIV).insert(_dbu(strip))
    _layer(layout, cell, layers.METAL1).insert(_dbu(strip))
    if kind == "ptap":
        _layer(layout, cell, layers.PSD).insert(_dbu(strip.enlarged(PSD_OVER, PSD_OVER)))

    # Contacts stop short of every strip that crosses this one, because the two contact rows
    # would interleave there closer than Cnt.b. The crossing strip keeps its own contacts.
    for piece in pieces(strip, crossings):
        _contacts(_layer(layout, cell, layers.CONT), piece)
