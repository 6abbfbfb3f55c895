"""Layout primitives, tiler and netlister for IHP SG13G2."""

__version__ = "0.1.0"
