"""Sizing of balanced-ternary SRAM cells on IHP SG13G2, proven in ngspice."""
