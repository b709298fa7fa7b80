"""Levsum measurement and post-processing routines (numpy)."""
