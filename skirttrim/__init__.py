"""Measurement and production trim code for the skirttrim VCO macro."""
