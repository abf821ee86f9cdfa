"""White-box current source models of sky130 cells."""
