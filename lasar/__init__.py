"""Measurement code for the lasar converter: code dumps, ramp checks and slice picks."""
