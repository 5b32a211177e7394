* matched nets: x1 above x2, refp above refn
.subckt first_larger x1 x2 refp refn
C0 x1__a_1_1t0 0 3e-15
C1 x2__a_9_1t0 0 2e-15
C2 refp__label5xt0 0 1.5e-15
C3 refn__label6xt0 0 1.25e-15
.ends first_larger
