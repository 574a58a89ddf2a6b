"""Measurement code and the trim search of whirl-clock."""
