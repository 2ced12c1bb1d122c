"""Canvey: sizing, layout and sign-off of the OFCC cell `ofcc` on IHP SG13G2.

The tool's commands (tables, size, predict, datasheet) come in later steps of
the plan (architecture, section 12); this first cut holds none yet.
"""

__version__ = "0.1.0"
