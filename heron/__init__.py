"""Measurements of the Heron LNA benches."""
