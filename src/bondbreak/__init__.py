"""bondbreak: sky130 device and cell simulations turned into fresh and end-of-life Liberty."""

__version__ = "0.1.0"
