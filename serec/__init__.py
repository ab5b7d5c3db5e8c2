"""serec: improved-ECRL adiabatic standard cells for sky130A."""
