"""Measurement code and error model of the clotiq converter."""
