"""Sizing of active capacitance multipliers on IHP SG13G2."""
