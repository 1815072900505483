"""Measurement and trim for the Rietra 5-bit step attenuator on IHP SG13G2."""
