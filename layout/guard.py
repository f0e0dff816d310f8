import pya

# substrate tie ring in um
ACTIV_WIDTH = 0.36
PSD_ENCLOSURE = 0.1
CONT_SIZE = 0.16
CONT_PITCH = 0.40


def _box(x0, y0, x1, y1):
    return pya.DBox(x0, y0, x1, y1)


def _contact_row(shapes, start, stop, fixed, horizontal):
    length = stop - start
    count = int((length - CONT_SIZE) // CONT_PITCH) + 1
    first = start + (length - CONT_SIZE - (count - 1) * CONT_PITCH) / 2
    for index in range(count):
        low = first + index * CONT_PITCH
        if horizontal:
            shapes.insert(_box(low, fixed - CONT_SIZE / 2, low + CONT_SIZE, fixed + CONT_SIZE / 2))
        else:
            shapes.insert(_box(fixed - CONT_SIZE / 2, low, fixed + CONT_SIZE / 2, low + CONT_SIZE))


def ring_sides(inner):
    """The four sides of a ring of ACTIV_WIDTH around the box inner, as boxes."""
    w = ACTIV_WIDTH
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    return [
        _box(x0 - w, y0 - w, x1 + w, y0),
        _box(x0 - w, y1, x1 + w, y1 + w),
        _box(x0 - w, y0, x0, y1),
        _box(x1, y0, x1 + w, y1),
    ]


def guard_ring(cell, layers, inner):
    """Draw a closed p+ substrate tie ring just outside the box inner and return its outer box."""
    w = ACTIV_WIDTH
    activ = pya.Region()
    for side in ring_sides(inner):
        activ.insert(side.to_itype(cell.layout().dbu))
    activ.merge()
    cell.shapes(layers["activ"]).insert(activ)
    cell.shapes(layers["metal1"]).insert(activ)

    psd = activ.dup().sized(round(PSD_ENCLOSURE / cell.layout().dbu))
    cell.shapes(layers["psd"]).insert(psd)

    # contacts stop short of the corners so that no two rows meet there
    contacts = cell.shapes(layers["cont"])
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    _contact_row(contacts, x0 - w + 0.1, x1 + w - 0.1, y0 - w / 2, True)
    _contact_row(contacts, x0 - w + 0.1, x1 + w - 0.1, y1 + w / 2, True)
    _contact_row(contacts, y0 + 0.1, y1 - 0.1, x0 - w / 2, False)
    _contact_row(contacts, y0 + 0.1, y1 - 0.1, x1 + w / 2, False)
    return _box(x0 - w, y0 - w, x1 + w, y1 + w)
