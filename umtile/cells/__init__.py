"""Bit cells: the 3-T gain cell (gc3t) and the logic-rule 6T cell (sram6t)."""
