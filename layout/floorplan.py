"""Floorplan of the five blocks to scale and the wire loads of the nets between them.

Usage: $PYTHON_EXE layout/floorplan.py GDS_FOLDER OUT.png
"""

import re
import sys
from pathlib import Path

from kit import LAYERS, Drawing, pya, snap

EXTRACTION_RULES = Path(__file__).resolve().parent.parent / "build" / "floorplan"
TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
GAP = 6.0

# block placement: the lower left of each outline, and a rotation in degrees
PLACEMENT = {
    "tia_core": (0.0, 0.0, 0),
    "postamp": None,
    "obuf": None,
    "dcoc": None,
    "bias": None,
}

# nets between blocks, their layer and width; pairs ride side by side with equal lengths
NETS = [
    ("iin", [("tia_core", "in"), ("dcoc", "in")], "Metal3", 0.3),
    ("inr", [("tia_core", "inr"), ("dcoc", "inr")], "Metal3", 0.3),
    ("outa", [("tia_core", "outa"), ("postamp", "inp")], "Metal3", 0.3),
    ("outr", [("tia_core", "outr"), ("postamp", "inn")], "Metal3", 0.3),
    ("amp_p", [("postamp", "outp"), ("obuf", "inp")], "Metal3", 0.3),
    ("amp_n", [("postamp", "outn"), ("obuf", "inn")], "Metal3", 0.3),
    ("outp", [("obuf", "outp"), ("dcoc", "senp")], "Metal3", 0.3),
    ("outn", [("obuf", "outn"), ("dcoc", "senn")], "Metal3", 0.3),
    ("ctl", [("dcoc", "ctl"), ("dcoc", "sg")], "Metal2", 0.3),
    ("ib_core", [("bias", "ib_core"), ("tia_core", "ib")], "Metal4", 0.3),
    ("ib_pa", [("bias", "ib_pa"), ("postamp", "ib")], "Metal4", 0.3),
    ("ib_buf", [("bias", "ib_buf"), ("obuf", "ib")], "Metal4", 0.3),
    ("ib_dcoc", [("bias", "ib_dcoc"), ("dcoc", "ib")], "Metal4", 0.3),
]
