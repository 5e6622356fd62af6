"""Measurements and model of the adaptive-clock digital LDO."""
