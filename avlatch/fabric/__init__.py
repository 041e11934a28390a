"""Blocks built of the library's cells: the NCL pipeline (and later the fabric tile)."""
