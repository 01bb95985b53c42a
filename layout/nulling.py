# ------------------------------------------------------------------
# nulling.py  rppd nulling resistor of the DAC park driver
# ------------------------------------------------------------------
# Run as: klayout -zz -rd output=FILE -r layout/nulling.py, with
# KLAYOUT_PATH on the kit's klayout folder. Magic draws no rppd that
# its own extraction reads back (it drops the EXTBlock layer from its
# GDS), so the kit's KLayout PCell draws it and layout/dac.tcl reads the
# cell read-only.

import pya

WIDTH  = "0.5u"
LENGTH = "20u"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("dac_nulling")
resistor = layout.create_cell("rppd", "SG13_dev", {"w": WIDTH, "l": LENGTH})
if resistor is None:
    raise SystemExit("nulling.py: the kit's SG13_dev library has no rppd PCell")
top.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans()))
layout.write(output)
