"""Primitive device layouts."""
