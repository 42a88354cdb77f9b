* two instances of one subcell, for the finger merge tests

.include instances_half.spice

.subckt pair DI DQ G VSS
xi DI G VSS half
xq DQ G VSS half
.ends pair
