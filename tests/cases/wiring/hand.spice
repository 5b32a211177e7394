* hand check of renvik wiring: four capacitors, sums in tests/wiring.rs
.subckt hand x1 x2 vss trim0
C0 x1__a_10_20t0 0 1.5f
C1 x1__label0xn1 x2__a_30_20t1 2e-15
C2 x2 vss__label2xt4 0.25f
C3 vss trim0__label3xn0 0.5f
.ends hand
