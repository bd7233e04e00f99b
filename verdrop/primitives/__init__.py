"""Layout primitives that write GDS and SPICE from one set of parameters."""
