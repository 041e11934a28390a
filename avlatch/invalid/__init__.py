"""The INVALID bench of the dual-rail mux, a signoff [[bench]] command (`avlatch invalid CELL`)."""
