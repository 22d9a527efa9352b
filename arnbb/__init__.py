"""Measurements and bench scripts for the arnbb macro."""
