"""Periphery blocks of the trit array, drawn in the tile's row frame."""
