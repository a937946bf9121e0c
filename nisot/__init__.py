"""NISOT: a temperature-gradient-aware NMOS cascode current mirror on sky130."""

__version__ = "0.1.0"
