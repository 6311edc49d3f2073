import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes, name="case"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library.write_gds(str(path))
    return path


def tie(path, far_edge):
    """N+ strip whose far end lies far_edge um from a p+ tap, and an N+ area in NWell that must not count."""
    return write(path, [
        (ACTIV, -3.0, 0.0, -2.0, 2.0),
        (PSD, -3.03, -0.03, -1.97, 2.03),
        (ACTIV, 0.0, 0.0, far_edge - 2.0, 2.0),
        (ACTIV, 40.0, 0.0, 45.0, 2.0),
        (NWELL, 39.0, -1.0, 46.0, 3.0),
    ])


def no_tie(path):
    return write(path, [(ACTIV, 0.0, 0.0, 3.0, 2.0)])


def no_ndiff(path):
    return write(path, [(ACTIV, 0.0, 0.0, 1.0, 1.0), (PSD, -0.03, -0.03, 1.03, 1.03)])


def pair(path, layer, wide, space, run, narrow=0.2):
    """A line wide um wide and a narrow one beside it, space um apart over a run of run um,
    with a tied N+ area well away from them."""
    return write(path, [
        (layer, 0.0, 0.0, run, wide),
        (layer, 0.0, wide + space, run, wide + space + narrow),
        (ACTIV, -20.0, 0.0, -19.0, 1.0),
        (PSD, -20.03, -0.03, -18.97, 1.03),
        (ACTIV, -18.0, 0.0, -17.0, 1.0),
    ])
