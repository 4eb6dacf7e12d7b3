"""SG13G2 layer map, grid and the rule values that the generators use.

Rule values are in micrometres and carry the rule name and section of
"SG13G2 Layout Rules" (Rev. 0.4) that they come from.
"""

from dataclasses import dataclass

GRID = 0.005  # section 3.1, grid rules

DRAWING = 0
LABEL = 1
PIN = 2
TEXT = 25


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    purposes: tuple = (DRAWING,)

    @property
    def drawing(self):
        return (self.number, DRAWING)

    @property
    def pin(self):
        if PIN not in self.purposes:
            raise ValueError(f"layer {self.name} has no pin purpose")
        return (self.number, PIN)

    @property
    def text(self):
        if TEXT not in self.purposes:
            raise ValueError(f"layer {self.name} has no text purpose")
        return (self.number, TEXT)


LAYERS = {
    layer.name: layer
    for layer in (
        Layer("Activ", 1, (DRAWING, PIN)),
        Layer("GatPoly", 5, (DRAWING, PIN)),
        Layer("Cont", 6),
        Layer("nSD", 7),
        Layer("Metal1", 8, (DRAWING, PIN, TEXT)),
        Layer("Metal2", 10, (DRAWING, PIN, TEXT)),
        Layer("pSD", 14),
        Layer("Via1", 19),
        Layer("SalBlock", 28),
        Layer("Via2", 29),
        Layer("Metal3", 30, (DRAWING, PIN, TEXT)),
        Layer("NWell", 31, (DRAWING, PIN)),
        Layer("Substrate", 40, (DRAWING, TEXT)),
        Layer("Via3", 49),
        Layer("Metal4", 50, (DRAWING, PIN, TEXT)),
        Layer("Via4", 66),
        Layer("Metal5", 67, (DRAWING, PIN, TEXT)),
        Layer("EXTBlock", 111),
        Layer("TopVia1", 125),
        Layer("TopMetal1", 126, (DRAWING, PIN, TEXT)),
        Layer("PolyRes", 128),
        Layer("MIM", 36),
        Layer("Vmim", 129),
        Layer("TopVia2", 133),
        Layer("TopMetal2", 134, (DRAWING, PIN, TEXT)),
        Layer("prBoundary", 189),
    )
}


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown layer {name!r}") from None


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# section 5.1, NWell
NW_WIDTH = 0.62  # NW.a
NW_SPACE = 0.62  # NW.b
NW_ENCLOSE_PACTIV = 0.31  # NW.c
NW_SPACE_NACTIV = 0.31  # NW.d
NW_ENCLOSE_NTAP = 0.24  # NW.e
NW_SPACE_PTAP = 0.24  # NW.f

# section 5.5, Activ
ACTIV_WIDTH = 0.15  # Act.a
ACTIV_SPACE = 0.21  # Act.b
ACTIV_SD_EXTENSION = 0.23  # Act.c
ACTIV_AREA = 0.122  # Act.d
ACTIV_HOLE_AREA = 0.15  # Act.e, enclosed area

# section 5.8, GatPoly
POLY_WIDTH = 0.13  # Gat.a
POLY_SPACE = 0.18  # Gat.b
POLY_ENDCAP = 0.18  # Gat.c
POLY_SPACE_ACTIV = 0.07  # Gat.d
POLY_AREA = 0.09  # Gat.e

# sg13_lv_nmos and sg13_lv_pmos, technology parameters of the kit's PCell library SG13_dev
MOS_MAX_WIDTH = 10.0  # nmos_maxW, pmos_maxW
MOS_MAX_LENGTH = 10.0  # nmos_maxL, pmos_maxL

# the generators' own bound on the real fingers in one row
ROW_MAX_FINGERS = 256

# the guard ring's own bounds: its contact rows take about 22,000 cuts at the largest side
RING_MAX_SIDE = 2000.0
RING_MAX_WIDTH = 10.0

# section 5.10, pSD
PSD_WIDTH = 0.31  # pSD.a
PSD_SPACE = 0.31  # pSD.b
PSD_ENCLOSE_PACTIV_NWELL = 0.18  # pSD.c
PSD_ENCLOSE_PACTIV_PWELL = 0.03  # pSD.c1
PSD_SPACE_NACTIV_PWELL = 0.18  # pSD.d
PSD_SPACE_NACTIV_NWELL = 0.03  # pSD.d1
PSD_ENCLOSE_PGATE = 0.30  # pSD.i
PSD_SPACE_NGATE = 0.30  # pSD.j
PSD_AREA = 0.25  # pSD.k
PSD_HOLE_AREA = 0.25  # pSD.l, enclosed area

# section 5.14, Cont
CONT_SIZE = 0.16  # Cnt.a
CONT_SPACE = 0.18  # Cnt.b
CONT_SPACE_ARRAY = 0.20  # Cnt.b1, arrays over 4 x 4
ACTIV_ENCLOSE_CONT = 0.07  # Cnt.c
POLY_ENCLOSE_CONT = 0.07  # Cnt.d
POLY_CONT_SPACE_ACTIV = 0.14  # Cnt.e
ACTIV_CONT_SPACE_POLY = 0.11  # Cnt.f
PSD_SPACE_NCONT = 0.09  # Cnt.g1
PSD_ENCLOSE_PCONT = 0.09  # Cnt.g2

# section 5.16, Metal1
M1_WIDTH = 0.16  # M1.a
M1_SPACE = 0.18  # M1.b
M1_ENCLOSE_CONT = 0.0  # M1.c
M1_ENDCAP_CONT = 0.05  # M1.c1
M1_AREA = 0.09  # M1.d
M1_SPACE_WIDE = 0.22  # M1.e, a line over 0.3 um and a run over 1 um

# section 5.17, Metal(n=2-5)
MN_WIDTH = 0.20  # Mn.a
MN_SPACE = 0.21  # Mn.b
MN_ENCLOSE_VIA = 0.005  # Mn.c
MN_ENDCAP_VIA = 0.05  # Mn.c1
MN_AREA = 0.144  # Mn.d
MN_SPACE_WIDE = 0.24  # Mn.e, a line over 0.39 um and a run over 1 um

# section 5.19, Via1, and section 5.20, Via(n=2-4)
VIA_SIZE = 0.19  # V1.a, Vn.a
VIA_SPACE = 0.22  # V1.b, Vn.b
VIA_SPACE_ARRAY = 0.29  # V1.b1, Vn.b1, arrays over 3 x 3
M1_ENCLOSE_VIA1 = 0.01  # V1.c
M1_ENDCAP_VIA1 = 0.05  # V1.c1

# rppd and its marker layers; the kit's rule tables name these rules without a section
RPPD_WIDTH = 0.50  # Rppd.a, GatPoly width
PSD_ENCLOSE_RPPD = 0.18  # Rppd.b, pSD.n
RPPD_SALBLOCK_CONT = 0.20  # Rppd.c, exact: every head contact sits at this space
EXTBLOCK_ENCLOSE_RPPD = 0.18  # Rppd.d, of the whole GatPoly, heads included
RPPD_LENGTH = 0.50  # Rppd.e, SalBlock length
EXTBLOCK_WIDTH = 0.31  # EXTB.a
EXTBLOCK_SPACE = 0.31  # EXTB.b
EXTBLOCK_SPACE_PSD = 0.31  # EXTB.c
SALBLOCK_WIDTH = 0.42  # Sal.a
SALBLOCK_SPACE = 0.42  # Sal.b
SALBLOCK_EXTENSION = 0.20  # Sal.c, over Activ or GatPoly
SALBLOCK_SPACE_UNRELATED = 0.20  # Sal.d, to Activ or GatPoly
SALBLOCK_SPACE_CONT = 0.20  # Sal.e

# section 5.21, TopVia1; Vmim has no rules of its own and is drawn to these
TV1_SIZE = 0.42  # TV1.a, exact
TV1_SPACE = 0.42  # TV1.b
M5_ENCLOSE_TV1 = 0.10  # TV1.c
TM1_ENCLOSE_TV1 = 0.42  # TV1.d

# section 5.22, TopMetal1
TM1_WIDTH = 1.64  # TM1.a
TM1_SPACE = 1.64  # TM1.b

# section 5.24, TopVia2
TV2_SIZE = 0.90  # TV2.a, exact
TV2_SPACE = 1.06  # TV2.b
TM1_ENCLOSE_TV2 = 0.50  # TV2.c
TM2_ENCLOSE_TV2 = 0.50  # TV2.d

# section 5.25, TopMetal2
TM2_WIDTH = 2.00  # TM2.a
TM2_SPACE = 2.00  # TM2.b
TM2_SPACE_WIDE = 5.00  # TM2.bR, lines over 5 um wide with a run over 50 um

# section 5.17, Metal5 wider than 10 um with a run over 10 um
MN_SPACE_WIDER = 0.60  # Mn.f

# section 6.11, MIM; MIM.a, .b, .e and .g come from the kit's extra rule table
MIM_WIDTH = 1.14  # MIM.a
MIM_SPACE = 0.60  # MIM.b
M5_ENCLOSE_MIM = 0.60  # MIM.c
TM1_SPACE_MIM = 0.60  # MIM.e
MIM_ENCLOSE_TV1 = 0.36  # MIM.d, of TopVia1 or Vmim
MIM_AREA_MIN = 1.3  # MIM.f, um2 per device
MIM_AREA_MAX = 5625.0  # MIM.g, um2 per device
MIM_AREA_CHIP = 174800.0  # MIM.gR, recommended, um2 per chip, which the kit's deck checks on any layout

# section 7.2.2, latch-up
LATCHUP_TIE_DISTANCE = 20.0  # LU.a, LU.b


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
