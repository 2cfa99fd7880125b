"""Measurement, search and model code of the Diecal channel."""
