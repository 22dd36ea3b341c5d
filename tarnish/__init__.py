"""End-of-life NLDM Liberty corners for the sky130 I/O pads."""

__version__ = "0.1.0"
