"""Measurement code for the sram16x16 benches."""
