"""ARTLE filter measurements and simulation helpers."""
