* a capacitor with no value, written for the net_loads tests
C0 n1 vss two
