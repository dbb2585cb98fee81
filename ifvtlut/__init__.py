"""ifvtlut: delay against supply and temperature for six sky130 cells."""
