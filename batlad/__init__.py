"""Batlad: sizing of current-mode ladder filters on IHP SG13G2 (1.2 V CMOS)."""
