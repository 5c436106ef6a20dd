# -----------------------------------------------------------------------------
# latif/__init__.py
# Bench helpers for the LATIF flash ADC
# -----------------------------------------------------------------------------
"""Threshold bisection, sine-fit SNDR and an ngspice session for LATIF benches."""
