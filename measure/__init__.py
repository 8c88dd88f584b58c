"""Measurement code behind the PATINA-REF bench figures."""
