"""elasticdelay: a V/T-scaling delay calculator for small sky130 cells."""
