* wrdata of a vector the circuit lacks
V1 a 0 dc 1
R1 a 0 1k
.control
op
wrdata out.txt v(a) v(nowhere)
.endc
.end
