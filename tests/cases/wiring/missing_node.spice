* a capacitor with one node, on line 5
.subckt missing_node x1 x2
C0 x1 0 1e-15

C1 x1 1e-15
.ends missing_node
