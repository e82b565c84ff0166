"""Super node reduction of extracted parasitic networks (On Passivity of the Super Node Algorithm)."""

__version__ = "0.1.0"
