* three nets with known coupling, written for the net_loads tests
.subckt small a b n1 vss
X1 n1 a cap_cmim l=12.5u w=12.5u
C0 n1 vss 2.5f
C1 n1 a 1.0e-15
C2 a n1 0.5f
C3 vss a 4e-15
C4 b b 9f
.ends
