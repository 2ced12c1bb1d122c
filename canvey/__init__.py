"""Canvey: sizing, layout and sign-off of the OFCC cell `ofcc` on IHP SG13G2.

canvey.tables: the gm/ID tables (`canvey tables`). Sizing, predictions and the
datasheet come in later steps of the plan (architecture, section 12).
"""

__version__ = "0.1.0"
