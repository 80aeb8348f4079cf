# ==============================================================================
# kit.py : SG13G2 layers, drawing rules and kit location
# ==============================================================================
# Rules are cited to the SG13G2 Layout Rules (Rev. 0.4) by section and name.
# Lengths are in um.

import os
import pathlib

KIT_NAME = "ihp-sg13g2"


class KitMissing(RuntimeError):
    """The process kit is not where PDK_ROOT says."""


def kit_root():
    """The kit folder under $PDK_ROOT, or KitMissing naming the cause."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitMissing("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = pathlib.Path(root) / KIT_NAME
    if not (path / "libs.tech" / "klayout").is_dir():
        raise KitMissing(f"no {KIT_NAME} kit under PDK_ROOT={root} (looked for {path}/libs.tech/klayout)")
    return path


def klayout_path():
    return kit_root() / "libs.tech" / "klayout"


# ------------------------------------------------------------------------------
# GDS layers (Layout Rules, section 2)
# ------------------------------------------------------------------------------

DRAWING = 0
PIN     = 2
TEXT    = 25

LAYERS = {
    "Activ":     1,
    "GatPoly":   5,
    "Cont":      6,
    "nSD":       7,
    "Metal1":    8,
    "Metal2":   10,
    "pSD":      14,
    "Via1":     19,
    "IND":      27,
    "Via2":     29,
    "Metal3":   30,
    "NWell":    31,
    "PWell":    46,
    "Via3":     49,
    "Metal4":   50,
    "TEXT":     63,
    "Via4":     66,
    "Metal5":   67,
    "TopVia1": 125,
    "TopMetal1": 126,
    "TopVia2": 133,
    "TopMetal2": 134,
    "NoRCX":   148,
}

BLOCK   = 21        # PWell:block
NOFILL  = 23        # filler exclusion of a layer

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def layer(name, purpose=DRAWING):
    return (LAYERS[name], purpose)


# ------------------------------------------------------------------------------
# Rules the drawing code relies on
# ------------------------------------------------------------------------------

GRID = 0.005                       # 3.1 grid

ACTIV_SPACE            = 0.21      # 5.5 Act.b
POLY_SPACE             = 0.18      # 5.8 Gat.b
POLY_ENDCAP            = 0.18      # 5.8 Gat.c
POLY_TO_ACTIV          = 0.07      # 5.8 Gat.d
PSD_ENCLOSE_PACTIV_NW  = 0.18      # 5.10 pSD.c
PSD_ENCLOSE_PACTIV     = 0.03      # 5.10 pSD.c1
PSD_TO_NACTIV          = 0.18      # 5.10 pSD.d
PSD_ENCLOSE_PGATE      = 0.30      # 5.10 pSD.i
PSD_TO_NGATE           = 0.30      # 5.10 pSD.j
CONT_SIZE              = 0.16      # 5.14 Cnt.a
CONT_SPACE             = 0.18      # 5.14 Cnt.b
CONT_ACTIV_ENCLOSE     = 0.07      # 5.14 Cnt.c
CONT_POLY_ENCLOSE      = 0.07      # 5.14 Cnt.d
CONT_POLY_TO_ACTIV     = 0.14      # 5.14 Cnt.e
CONT_ACTIV_TO_POLY     = 0.11      # 5.14 Cnt.f
METAL1_SPACE           = 0.18      # 5.16 M1.b
METAL1_ENDCAP_CONT     = 0.05      # 5.16 M1.c1
METAL1_WIDE_SPACE      = 0.22      # 5.16 M1.e, a line wider than 0.3
METAL_SPACE            = 0.21      # 5.17 Mn.b
METAL_WIDE_SPACE       = 0.24      # 5.17 Mn.e, a line wider than 0.39
VIA_SIZE               = 0.19      # 5.19 V1.a, 5.20 Vn.a
VIA_SPACE              = 0.22      # 5.19 V1.b
VIA_ARRAY_SPACE        = 0.29      # 5.19 V1.b1, arrays over 3 by 3
VIA_ENCLOSE            = 0.01      # 5.19 V1.c
VIA_ENDCAP             = 0.05      # 5.19 V1.c1, 5.17 Mn.c1
NWELL_ENCLOSE_PACTIV   = 0.31      # 5.1 NW.c
NWELL_ENCLOSE_TIE      = 0.24      # 5.1 NW.e
NWELL_TO_NACTIV        = 0.31      # 5.1 NW.d
NWELL_TO_SUBSTRATE_TIE = 0.24      # 5.1 NW.f
NBULAY_WIDTH           = 1.00      # 5.3 NBL.a; NWell bands are kept at least this wide
LATCHUP_TIE_DISTANCE   = 20.0      # 7.2.2 LU.a, LU.b
PWELL_BLOCK_TO_PACTIV  = 0.24      # 5.2 PWB.f
GATPOLY_NOFILL_AREA    = 160000.0  # 5.9 GFil.i, 400 x 400 um2
TOPMETAL1_WIDTH        = 1.64      # 5.22 TM1.a
TOPMETAL1_SPACE        = 1.64      # 5.22 TM1.b
TOPVIA2_SIZE           = 0.90      # 5.24 TV2.a
TOPVIA2_SPACE          = 1.06      # 5.24 TV2.b
TOPVIA2_ENCLOSE        = 0.50      # 5.24 TV2.c, TV2.d
TOPMETAL2_WIDTH        = 2.00      # 5.25 TM2.a
TOPMETAL2_SPACE        = 2.00      # 5.25 TM2.b
TOPMETAL2_WIDE         = 5.00      # 5.25 TM2.bR, a line wider than this
TOPMETAL2_WIDE_SPACE   = 5.00      # 5.25 TM2.bR
METAL_SLIT_FREE_WIDTH  = 30.0      # 7.3 Slt.c


def snap(value):
    """Round VALUE in um to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)


# ------------------------------------------------------------------------------
# MIM, rppd and stacks up to TopMetal1
# ------------------------------------------------------------------------------

LAYERS.setdefault("MIM",   36)     # section 2, MIM capacitor area
LAYERS.setdefault("Vmim", 129)     # section 2, cut inside a MIM

# cut above each metal, bottom to top
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

GATE_LENGTH_MIN        = 0.13      # 5.8 Gat.a1
METAL_LONG_SPACE       = 0.60      # 5.17 Mn.f, a line wider than 10 over a run above 10
TOPVIA1_SIZE           = 0.42      # 5.21 TV1.a
TOPVIA1_SPACE          = 0.42      # 5.21 TV1.b
TOPVIA1_METAL5_ENCLOSE = 0.10      # 5.21 TV1.c
TOPVIA1_ENCLOSE        = 0.42      # 5.21 TV1.d
EXTBLOCK_TO_PSD        = 0.31      # 5.12 EXTB.c
RPPD_WIDTH             = 0.50      # 6.3 Rppd.a
RPPD_LENGTH            = 0.50      # 6.3 Rppd.e, SalBlock length
MIM_METAL5_ENCLOSE     = 0.60      # 6.11 MIM.c
MIM_TOPVIA1_ENCLOSE    = 0.36      # 6.11 MIM.d
MIM_AREA_MAX           = 5625.0    # 6.11 MIM.g, um2
METAL1_AREA            = 0.09      # 5.16 M1.d, um2

# Limits the kit's SG13_dev PCells declare (nmos maxW, maxL, maxNG; cmim via
# pitch), which the Layout Rules leave open.
NMOS_FINGER_WIDTH_MAX  = 10.0
NMOS_LENGTH_MAX        = 10.0
NMOS_FINGERS_MAX       = 100
CMIM_VIA_SPACE         = 0.84


# ------------------------------------------------------------------------------
# Switched MIM bank
# ------------------------------------------------------------------------------

MIM_SPACE              = 0.60      # 6.11 MIM.b
PSD_AREA               = 0.25      # 5.10 pSD.k, um2
