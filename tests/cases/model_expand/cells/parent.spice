.subckt parent A B
R1 A B 1k
.ends parent
