"""Measurements on simulated sweeps of the library's cells and of the LNA."""
