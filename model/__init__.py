"""Error and noise model of the PTAT sensor"""
