"""umtile: tiling layout primitives for SKY130 memories."""
__version__ = "0.1.0"
