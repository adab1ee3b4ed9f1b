"""Gatsen die-temperature sensor: trim procedure, measurements and model."""
