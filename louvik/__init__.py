"""Measurement code for the Louvik track-and-hold."""
