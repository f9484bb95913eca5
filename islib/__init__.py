"""Islib: layout primitives for SKY130 on klayout.db."""
