* a matched net, b1, without its partner b2
.subckt half_pair b1
C0 b1__a_1_1t0 0 1e-15
.ends half_pair
