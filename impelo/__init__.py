"""Impelo PLL: loop model and bench measurements."""
