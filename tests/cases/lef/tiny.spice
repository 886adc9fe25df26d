* tiny: a two-port cell for the LEF reader test
.subckt tiny A B
R1 A B 1k
.ends tiny
