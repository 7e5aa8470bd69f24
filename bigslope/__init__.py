"""Bigslope die-to-die lane: benches, measurements and the lane script."""
