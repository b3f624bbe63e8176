* lna_core with parameters but no ports
.subckt lna_core params: gain=1
R0 a b 1k
.ends lna_core
