"""Measurement code for the lasar converter: code dumps, ramp checks, spectra, linearity and slice picks."""
