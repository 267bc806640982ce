"""Measurements for the pa60 benches."""
