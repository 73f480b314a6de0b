"""Wimsa measurement code."""
