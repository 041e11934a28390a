"""Characterisation: ngspice decks on the netlist that `signoff extract` writes, a parallel runner,
and the Liberty writer (architecture section 3, DR-9)."""
