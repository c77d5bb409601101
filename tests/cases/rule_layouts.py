# ----------------------------------------------------------------------------
# rule_layouts.py -- small layouts of known rule figures
# ----------------------------------------------------------------------------
import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, METAL4, TOPMETAL2 = (8, 0), (30, 0), (50, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)


def nplus_at(cell, distance, y=0.0):
    """N+ square whose far corner lies distance beyond the tie at the origin."""
    box(cell, ACTIV, 1 + distance - 0.5, y, 1 + distance, y + 0.5)


def pair(cell, layer, width, length, gap, run, other_width=0.2, x=0.0, y=0.0):
    """A line of width and length, and a neighbour at gap over a parallel run."""
    box(cell, layer, x, y, x + width, y + length)
    box(cell, layer, x + width + gap, y, x + width + gap + other_width, y + run)


def write(path, build):
    library = gdstk.Library()
    cell = library.new_cell("case")
    build(cell)
    library.write_gds(str(path))
    return path


# ---------------------------------------------------------------- cases
def clean(cell):
    tie(cell, 0, 0)
    nplus_at(cell, 19.5)
    pair(cell, METAL1, 0.4, 3, 0.23, 3, x=0, y=10)
    pair(cell, METAL1, 0.28, 3, 0.19, 3, x=5, y=10)
    pair(cell, METAL1, 0.4, 3, 0.19, 0.9, x=10, y=10)
    pair(cell, METAL3, 0.5, 3, 0.25, 3, x=0, y=20)
    pair(cell, METAL4, 12, 12, 0.65, 12, other_width=1, x=0, y=30)
    pair(cell, TOPMETAL2, 6, 60, 5.2, 60, other_width=2, x=0, y=50)
    pair(cell, TOPMETAL2, 6, 60, 4.8, 45, other_width=2, x=20, y=50)


def lu_far(cell):
    tie(cell, 0, 0)
    nplus_at(cell, 20.3)


def lu_far_first(cell):
    nplus_at(cell, 20.3, y=0.5)
    nplus_at(cell, 12.0)
    tie(cell, 0, 0)


def lu_far_last(cell):
    tie(cell, 0, 0)
    nplus_at(cell, 12.0)
    nplus_at(cell, 20.3, y=0.5)


def lu_in_well(cell):
    tie(cell, 0, 0)
    nplus_at(cell, 12.0)
    nplus_at(cell, 30.0)
    box(cell, NWELL, 29, -1, 32, 2)


def lu_no_tie(cell):
    nplus_at(cell, 3.0)


def m1_close(cell):
    pair(cell, METAL1, 0.4, 3, 0.20, 3)


def m3_close(cell):
    pair(cell, METAL3, 0.5, 3, 0.23, 3)


def m4_wide_close(cell):
    pair(cell, METAL4, 12, 12, 0.55, 12, other_width=1)


def tm2_close(cell):
    pair(cell, TOPMETAL2, 6, 60, 4.8, 60, other_width=2)


def m1_two_first(cell):
    pair(cell, METAL1, 0.4, 3, 0.20, 3)
    pair(cell, METAL1, 0.4, 3, 0.21, 3, x=5)


def m1_two_last(cell):
    pair(cell, METAL1, 0.4, 3, 0.21, 3, x=5)
    pair(cell, METAL1, 0.4, 3, 0.20, 3)


def m1_split_run(cell):
    """A run of 1.2 um made of two facing pieces of 0.6 um, which only together exceed 1 um."""
    box(cell, METAL1, 0, 0, 0.4, 3)
    box(cell, METAL1, 0.6, 0, 0.8, 0.6)
    box(cell, METAL1, 0.6, 0.6, 1.0, 1.2)
