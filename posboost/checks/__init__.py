"""Checks that read the built GDS files."""
