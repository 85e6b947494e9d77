"""Rafin: a 3.55-3.70 GHz fractional-N charge-pump PLL on IHP SG13G2.

The Python package holds the product code that turns simulated waveforms
into the figures the specification judges (`rafin.measure`).
"""
