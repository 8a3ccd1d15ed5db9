"""Layout drawing: our GDS writer (gds.py) on klayout.db."""
