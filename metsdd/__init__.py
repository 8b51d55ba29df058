"""Measurements of the metsdd channel, computed from ngspice output."""
