"""Buffer macromodels and timing views of ASAP7 sequential cells."""

__version__ = "0.1.0"
