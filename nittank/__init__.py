"""Measurement and trim code for the Nittank LC oscillator."""
