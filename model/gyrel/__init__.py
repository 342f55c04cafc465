"""Measurement code for the Gyrel benches."""
