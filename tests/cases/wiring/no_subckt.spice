* capacitors with no subcircuit around them
C0 x1 0 1e-15
C1 x1 x2 2e-15
.end
