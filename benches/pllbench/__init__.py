"""pinclock's bench modes, driven by benches/pll.py: one module a mode, sharing spice.py."""
