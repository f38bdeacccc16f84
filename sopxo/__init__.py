"""Measurement code for the sopxo crystal-oscillator benches."""
