import klayout.db as kdb

from islib.tech import LAYERS


def region(canvas, name):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*LAYERS[name]))).merged()


def gates(canvas, within=None):
    """Gate areas (poly over diffusion), bottom to top and left to right."""
    found = region(canvas, "poly") & region(canvas, "diff")
    if within is not None:
        found &= within
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: (box.bottom, box.left))

