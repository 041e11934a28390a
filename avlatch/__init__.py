"""avlatch: asynchronous (NCL, dual-rail) standard cells for sky130A that abut sky130_fd_sc_hd."""
