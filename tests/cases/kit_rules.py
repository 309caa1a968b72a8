# ------------------------------------------------------------------------------
# kit_rules.py  hand-made layouts for the kit rule checks
# ------------------------------------------------------------------------------

# Shapes are (layer, (x1, y1, x2, y2)) rectangles in um on the SG13G2 layers.

# ---- layers (sg13g2.lyp) -----------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)
OTHER       = (235, 4)

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3,
          "Metal4": METAL4, "Metal5": METAL5, "TopMetal2": TOPMETAL2}


# ---- builders ----------------------------------------------------------------

def nfet(x, y):
    """N+ active 1 um square at (x, y) with a gate across it."""
    return [(ACTIV,   (x, y, x + 1, y + 1)),
            (GATPOLY, (x + 0.4, y - 0.2, x + 0.6, y + 1.2))]


def tie(x, y, contacted=True):
    """p+ substrate tie 1 um square at (x, y), with its contact and Metal1."""
    shapes = [(ACTIV, (x, y, x + 1, y + 1)),
              (PSD,   (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contacted:
        shapes += [(CONT,   (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
                   (METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]
    return shapes


def lines(layer, x, y, wide, narrow, space, run, length=None):
    """A wide line and a narrow one to its right, facing over "run"."""
    length = length or run
    return [(layer, (x, y, x + wide, y + length)),
            (layer, (x + wide + space, y, x + wide + space + narrow, y + run))]


# ---- clean layout ------------------------------------------------------------

# Every rule is met, most of them at the limit.
CLEAN = (
    # nFET with its far side 20 um from its tie, and an n-well with a pFET and a tap
    nfet(0, 0) + tie(20, 0)
    + [(NWELL, (-60, 0, -40, 10)),
       (ACTIV, (-58, 2, -56, 4)),
       (ACTIV, (-50, 2, -48, 4)),
       (PSD,   (-50.2, 1.8, -47.8, 4.2))]
    # N+ under the nSD block is not N+
    + [(ACTIV, (-80, 0, -79, 1)), (NSD_BLOCK, (-80.5, -0.5, -78.5, 1.5))]

    # Metal1: space at the limit, a line just too narrow, a run just too short
    + lines(METAL1, 0, 100, 0.31, 0.20, 0.22, 5)
    + lines(METAL1, 5, 100, 0.30, 0.20, 0.20, 5)
    + lines(METAL1, 10, 100, 0.31, 0.20, 0.20, 1.0, 5)
    + lines(METAL1, 15, 100, 10.01, 0.20, 0.60, 20)

    # Metal2 to Metal5
    + lines(METAL2, 0, 200, 0.40, 0.20, 0.24, 5)
    + lines(METAL2, 5, 200, 0.39, 0.20, 0.21, 5)
    + lines(METAL2, 10, 200, 10.01, 0.20, 0.60, 20)
    + lines(METAL3, 0, 300, 0.40, 0.20, 0.24, 5)
    + lines(METAL3, 10, 300, 10.01, 0.20, 0.59, 10.0, 20)
    + lines(METAL4, 0, 400, 0.40, 0.20, 0.24, 5)
    + lines(METAL4, 10, 400, 10.00, 0.20, 0.59, 20)
    + lines(METAL5, 0, 500, 0.40, 0.20, 0.24, 5)
    + lines(METAL5, 10, 500, 10.01, 0.20, 0.60, 20)

    # TopMetal2: space at the limit, and a wide line inside an inductor
    + lines(TOPMETAL2, 0, 600, 5.01, 2.0, 5.0, 60)
    + lines(TOPMETAL2, 30, 600, 5.01, 2.0, 4.0, 60)
    + [(IND, (29, 599, 36, 661))]
)


# ---- one violation each ------------------------------------------------------

# Added to CLEAN far from its shapes, each breaks its rule exactly once.
BREAKS = {
    "LU.b":   nfet(0, -100) + tie(22, -100),
    "M1.e":   lines(METAL1, 0, -200, 0.31, 0.20, 0.21, 5),
    "M1.f":   lines(METAL1, 0, -300, 10.01, 0.20, 0.59, 20),
    "M2.e":   lines(METAL2, 0, -200, 0.40, 0.20, 0.23, 5),
    "M2.f":   lines(METAL2, 0, -300, 10.01, 0.20, 0.59, 20),
    "M3.e":   lines(METAL3, 0, -200, 0.40, 0.20, 0.23, 5),
    "M3.f":   lines(METAL3, 0, -300, 10.01, 0.20, 0.59, 20),
    "M4.e":   lines(METAL4, 0, -200, 0.40, 0.20, 0.23, 5),
    "M4.f":   lines(METAL4, 0, -300, 10.01, 0.20, 0.59, 20),
    "M5.e":   lines(METAL5, 0, -200, 0.40, 0.20, 0.23, 5),
    "M5.f":   lines(METAL5, 0, -300, 10.01, 0.20, 0.59, 20),
    "TM2.bR": lines(TOPMETAL2, 0, -400, 5.01, 2.0, 4.99, 60),
}


# ---- thresholds --------------------------------------------------------------

# Two lines a hair either side of one limit, with the count expected.
#   rule      layer        wide   narrow  space  run    count
THRESHOLDS = [
    ("M1.e",   "Metal1",     0.30,  0.20,  0.20,   5.0,  0),
    ("M1.e",   "Metal1",     0.31,  0.20,  0.20,   5.0,  1),
    ("M1.e",   "Metal1",     0.31,  0.20,  0.22,   5.0,  0),
    ("M1.e",   "Metal1",     0.31,  0.20,  0.219,  5.0,  1),
    ("M1.e",   "Metal1",     0.31,  0.20,  0.20,   1.0,  0),
    ("M1.e",   "Metal1",     0.31,  0.20,  0.20,   1.01, 1),
    ("M1.f",   "Metal1",    10.00,  0.20,  0.50,  20.0,  0),
    ("M1.f",   "Metal1",    10.01,  0.20,  0.50,  20.0,  1),
    ("M2.e",   "Metal2",     0.39,  0.20,  0.23,   5.0,  0),
    ("M2.e",   "Metal2",     0.40,  0.20,  0.23,   5.0,  1),
    ("M3.e",   "Metal3",     0.40,  0.20,  0.24,   5.0,  0),
    ("M3.e",   "Metal3",     0.40,  0.20,  0.239,  5.0,  1),
    ("M3.f",   "Metal3",    10.01,  0.20,  0.50,  10.0,  0),
    ("M3.f",   "Metal3",    10.01,  0.20,  0.50,  10.01, 1),
    ("M4.f",   "Metal4",    10.00,  0.20,  0.50,  20.0,  0),
    ("M4.f",   "Metal4",    10.01,  0.20,  0.50,  20.0,  1),
    ("M5.f",   "Metal5",    10.01,  0.20,  0.60,  20.0,  0),
    ("M5.f",   "Metal5",    10.01,  0.20,  0.599, 20.0,  1),
    ("TM2.bR", "TopMetal2",  5.00,  2.00,  4.00,  60.0,  0),
    ("TM2.bR", "TopMetal2",  5.01,  2.00,  4.00,  60.0,  1),
    ("TM2.bR", "TopMetal2",  5.01,  2.00,  5.00,  60.0,  0),
    ("TM2.bR", "TopMetal2",  5.01,  2.00,  4.99,  60.0,  1),
    ("TM2.bR", "TopMetal2",  5.01,  2.00,  4.00,  50.0,  0),
    ("TM2.bR", "TopMetal2",  5.01,  2.00,  4.00,  50.01, 1),
]

# Two wide lines close together break the rule once, not twice and not never.
BOTH_WIDE = [
    ("M1.e",   lines(METAL1, 0, 0, 0.31, 0.31, 0.20, 5)),
    ("M2.f",   lines(METAL2, 0, 0, 10.01, 10.01, 0.50, 20)),
    ("TM2.bR", lines(TOPMETAL2, 0, 0, 5.01, 5.01, 4.00, 60)),
]


# ---- latch-up ----------------------------------------------------------------

# Distance in um from the far side of the 1 um N+ square to its tie, with the
# count expected.
TIE_REACH = [(10.0, 0), (19.0, 0), (20.0, 0), (21.0, 1), (40.0, 1)]

# Tie offset on both axes from the far N+ corner (19.8 um and 20.5 um away).
TIE_DIAGONALS = [(14.0, 0), (14.5, 1)]

# Small layouts, each with the LU.b count expected.
LATCHUP = {
    "tie without contact":   (nfet(0, 0) + tie(5, 0, contacted=False), 1),
    "tie in the n-well":     (nfet(0, 0) + tie(5, 0) + [(NWELL, (4, -1, 7, 2))], 1),
    "tie in a p-well block": (nfet(0, 0) + tie(5, 0) + [(PWELL_BLOCK, (4, -1, 7, 2))], 1),
    "nFET in the n-well":    (nfet(0, 0) + tie(40, 0) + [(NWELL, (-1, -1, 2, 2))], 0),
    "N+ under an nSD block": (nfet(0, 0) + tie(40, 0) + [(NSD_BLOCK, (-1, -1, 2, 2))], 0),
    "N+ under pSD":          (nfet(0, 0) + tie(40, 0) + [(PSD, (-1, -1, 2, 2))], 0),
    "far end under a gate":  ([(ACTIV, (0, 0, 1, 1)), (GATPOLY, (-0.2, -0.2, 0.3, 1.2))]
                              + tie(20.2, 0), 1),
    "far end of a strip":    ([(ACTIV, (0, 0, 30, 1))] + tie(-2, 0), 1),
    "one tie, two nFETs":    (nfet(0, 0) + nfet(0, 10) + tie(20, 5), 0),
    "two nFETs, no tie":     (nfet(0, 0) + nfet(0, 10) + [(METAL1, (50, 0, 51, 1))], 2),
}

# A layout with shapes, none of them on a checked layer.
NO_SHAPES = [(OTHER, (0, 0, 1, 1)), (GATPOLY, (0, 0, 1, 1))]
