"""Measurement and model code of the MOTRA pipeline stage."""
