"""Measurement code for the lasar converter: code dumps, ramps, spectra, linearity, slice picks."""
