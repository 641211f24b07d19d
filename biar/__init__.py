"""Biar measurement and simulation helpers."""
