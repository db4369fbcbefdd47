"""Measurement and bench post-processing for the cobquad clock generator."""
