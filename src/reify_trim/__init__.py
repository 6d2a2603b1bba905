"""Sizing, schematics and layout of a trimmed PNP temperature-sensing front-end."""

__version__ = "0.1.0"
