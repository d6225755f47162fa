"""The kit's layers, the rules that the router and the rings draw to, and the MOS devices the generators take."""
from dataclasses import dataclass

import gdstk

__all__ = ["Device", "snap", "microns", "tag", "rectangle", "label"]

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
PWELL = (46, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TEXT = 25  # datatype of a pin label on its metal

# Conductors from the bottom up, each with the cut that joins it to the next one
METAL_STACK = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)
VIA_STACK = (VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2)

GRID = 0.005
GDS_EXTENT = (2 ** 31 - 1) / 1000   # um, the largest coordinate of a GDS file at 1 nm
SOURCE_DRAIN = 0.34  # Activ beyond the gate of a one-finger PCell

# RULES USED BY THE ROUTER (um)
CONT_SIZE = 0.16
CONT_POLY_ENCLOSURE = 0.07
CONT_POLY_TO_ACTIV = 0.14
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05
VIA_SIZE = 0.19
VIA_SIDE_ENCLOSURE = 0.01
VIA_ENDCAP = 0.05
METAL_SPACE = 0.21
ACTIV_SPACE = 0.21

# KIT LAYOUT RULES (um), named as in the kit's layout rules
ACT_A = 0.15    # Act.a   Activ width
ACT_B = 0.21    # Act.b   Activ space
CNT_A = 0.16    # Cnt.a   Cont width
CNT_B = 0.18    # Cnt.b   Cont space
CNT_C = 0.07    # Cnt.c   Activ enclosure of Cont
M1_A = 0.16     # M1.a    Metal1 width
M1_E = 0.22     # M1.e    Metal1 space beside a line wider than 0.3 um
M1_F = 0.60     # M1.f    Metal1 space beside a line wider than 10 um
MN_E = 0.24     # Mn.e    Metal2 to Metal5 space beside a line wider than 0.39 um
MN_F = 0.60     # Mn.f    Metal2 to Metal5 space beside a line wider than 10 um
TM2_BR = 5.00   # TM2.bR  TopMetal2 space beside a line wider than 5 um
LU_B = 20.00    # LU.b    distance from any part of N+ Activ in PWell to a substrate tie
PSD_A = 0.31    # pSD.a   pSD width
PSD_C1 = 0.03   # pSD.c1  pSD enclosure of P+ Activ in PWell
PSD_D = 0.18    # pSD.d   pSD space to unrelated N+ Activ in PWell
PSD_J1 = 0.40   # pSD.j1  pSD space to an NFET gate inside ThickGateOx
NW_E = 0.24     # NW.e    NWell enclosure of an N+ NWell tie outside ThickGateOx
NW_F = 0.24     # NW.f    NWell space to a P+ substrate tie outside ThickGateOx
TGO_B = 0.27    # TGO.b   ThickGateOx space to Activ outside it


# WIDE-LINE SPACING (um): rule, line width and parallel run that must be exceeded, space
WIDE_SPACING = {
    "Metal1": (METAL1, (("M1.e", 0.30, 1.0, M1_E), ("M1.f", 10.0, 10.0, M1_F))),
    "Metal2": (METAL2, (("Mn.e", 0.39, 1.0, MN_E), ("Mn.f", 10.0, 10.0, MN_F))),
    "Metal3": (METAL3, (("Mn.e", 0.39, 1.0, MN_E), ("Mn.f", 10.0, 10.0, MN_F))),
    "Metal4": (METAL4, (("Mn.e", 0.39, 1.0, MN_E), ("Mn.f", 10.0, 10.0, MN_F))),
    "Metal5": (METAL5, (("Mn.e", 0.39, 1.0, MN_E), ("Mn.f", 10.0, 10.0, MN_F))),
    "TopMetal2": (TOPMETAL2, (("TM2.bR", 5.0, 50.0, TM2_BR),)),
}


@dataclass(frozen=True)
class Device:
    """What the generators need of one kit MOS device: its PCells, model, well and oxide, and its limits."""
    pcell: str
    model: str
    tap: str          # PCell of the body tap
    well: bool        # device sits in NWell
    thick: bool       # thick gate oxide
    min_length: float
    outline: float    # PCell outline beyond Activ at the left and right ends (NWell or thick oxide)


DEVICES = {
    "lv_nmos": Device("nmos", "sg13_lv_nmos", "ptap1", False, False, 0.13, 0.0),
    "lv_pmos": Device("pmos", "sg13_lv_pmos", "ntap1", True, False, 0.13, 0.31),
    "hv_nmos": Device("nmosHV", "sg13_hv_nmos", "ptap1", False, True, 0.45, 0.27),
    "hv_pmos": Device("pmosHV", "sg13_hv_pmos", "ntap1", True, True, 0.40, 0.62),
}


def snap(value):
    """Value in um on the 0.005 um grid."""
    return round(round(value / GRID) * GRID, 6)


def rectangle(cell, layer, x0, y0, x1, y1):
    """Adds a rectangle on layer (layer, datatype) to a gdstk cell, its corners snapped to the grid and given in
    either order."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, pins, net, layer, x, y):
    """Adds the pin label of net on layer to a gdstk cell at (x, y) on the grid, and lists it in pins."""
    point = (snap(x), snap(y))
    cell.add(gdstk.Label(net, point, layer=layer[0], texttype=TEXT))
    pins[net] = {"layer": layer, "point": point}


def microns(value):
    """Parameter string as the kit's PCells and netlists take it (1.25 -> '1.25u')."""
    return f"{snap(value):g}u"


def tag(value):
    """Number as a cell name carries it, on the grid and without a point (1.25 -> '1p25', 10.0 -> '10')."""
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")
