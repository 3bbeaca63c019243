"""Measurement and model support for the coupledpulser macro."""
