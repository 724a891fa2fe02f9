"""gilcap: matched layout primitives for analog blocks on sky130A and ihp-sg13g2."""

__version__ = "0.1.0"
