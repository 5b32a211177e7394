* one net, vdd, in five pieces: the port, a labelled piece and three device pins
.subckt pieces vdd vss
X0 vdd__a_1_2t0 vss__label1xt0 vdd__a_1_2t1 vss__label1xt0 sg13_lv_pmos w=1u l=0.13u
C0 vdd vss 1e-15
C1 vdd__label0xt0 vss__label1xt0 2e-15
C2 vdd__a_1_2t0 0 3e-15
C3 vdd__a_1_2n4 vss 4e-15
C4 vdd__a_5_6t2 GND 5e-15
.ends pieces
