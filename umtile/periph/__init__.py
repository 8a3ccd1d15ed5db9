"""Bank periphery blocks (word-line drivers, ...)."""
