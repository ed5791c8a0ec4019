# Known-answer layouts for tools/layout_rules.py, each cell in a GDS of its own name.
#
# klayout -zz -rd out=FOLDER -r tests/cases/rule_layouts.py
import os

import pya

M1, M2, ACTIV, PSD, NWELL = (8, 0), (10, 0), (1, 0), (14, 0), (31, 0)

CASES = {
    # Metal2: a 0.44 um line and a 0.2 um line 0.22 um apart over 20 um (M2.e)
    "m2_wide_close": [(M2, 0, 0, 20, 0.44), (M2, 0, 0.66, 20, 0.86)],
    # two 0.44 um lines 0.22 um apart, as beside the gate bar of split fingers
    "m2_two_wide": [(M2, 0, 0, 20, 0.44), (M2, 0, 0.66, 20, 1.1)],
    # the same at 0.24 um
    "m2_wide_clear": [(M2, 0, 0, 20, 0.44), (M2, 0, 0.68, 20, 0.88)],
    # the narrow line only 0.9 um long: no run of more than 1 um
    "m2_short_run": [(M2, 0, 0, 20, 0.44), (M2, 5, 0.66, 5.9, 0.86)],
    # two 0.38 um lines 0.22 um apart: neither is wider than 0.39 um
    "m2_both_narrow": [(M2, 0, 0, 20, 0.38), (M2, 0, 0.6, 20, 0.98)],
    # two 0.40 um lines 0.22 um apart, as one U-shaped polygon (a notch)
    "m2_notch": [(M2, 0, 0, 20, 0.4), (M2, 0, 0.62, 20, 1.02), (M2, 20, 0, 20.5, 1.02)],
    # Metal1: a 0.31 um line and a 0.2 um line 0.21 um apart (M1.e), and the same at 0.22 um
    "m1_wide_close": [(M1, 0, 0, 20, 0.31), (M1, 0, 0.52, 20, 0.72)],
    "m1_wide_clear": [(M1, 0, 0, 20, 0.31), (M1, 0, 0.53, 20, 0.73)],
    # an nmos Activ 30 um long with a substrate tie beyond its left end (LU.b), and with
    # one beyond each end
    "lu_one_tie": [(ACTIV, 0, 0, 30, 1), (ACTIV, -1, 0, -0.5, 1), (PSD, -1.1, -0.1, -0.4, 1.1)],
    "lu_two_ties": [(ACTIV, 0, 0, 30, 1), (ACTIV, -1, 0, -0.5, 1), (PSD, -1.1, -0.1, -0.4, 1.1),
                    (ACTIV, 30.5, 0, 31, 1), (PSD, 30.4, -0.1, 31.1, 1.1)],
    # a pmos Activ in an NWell 30 um long with a well tie beyond its left end (LU.a);
    # the substrate tie beyond its right end, outside the well, does not count
    "lu_pmos_one_tie": [(NWELL, -2, -1, 30.3, 2), (ACTIV, 0, 0, 30, 1), (PSD, -0.1, -0.1, 30.1, 1.1),
                        (ACTIV, -1, 0, -0.5, 1), (ACTIV, 31, 0, 31.5, 1), (PSD, 30.9, -0.1, 31.6, 1.1)],
}


def main():
    folder = globals().get("out") or "build/rule_layouts"
    os.makedirs(folder, exist_ok=True)
    for name, boxes in CASES.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for spec, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*spec)).insert(pya.DBox(x1, y1, x2, y2))
        layout.write(os.path.join(folder, f"{name}.gds"))


main()
