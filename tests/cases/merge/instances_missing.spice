* a schematic whose included subcell is not there, for the finger merge tests

.include nothing.spice

.subckt pair DI DQ G VSS
xi DI G VSS half
xq DQ G VSS half
.ends pair
