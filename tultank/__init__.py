"""tultank: a 2.5 GHz LC capacitance-to-frequency front end on IHP SG13G2."""
