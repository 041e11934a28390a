"""The static bench of every cell, a signoff [[bench]] command (`avlatch static CELL`)."""
