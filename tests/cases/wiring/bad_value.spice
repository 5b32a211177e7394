* a capacitor whose value is not a number, on line 4
.subckt bad_value x1 x2
C0 x1 0 1e-15
C1 x1 x2 one
.ends bad_value
