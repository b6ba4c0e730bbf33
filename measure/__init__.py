"""Guelift bench measurements."""
