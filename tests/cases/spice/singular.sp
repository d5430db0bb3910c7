* node b between two capacitors has no DC path
* ngspice warns of a singular matrix, falls back to a transient start and exits 0
V1 a 0 dc 1
C1 a b 1p
C2 b c 1p
R1 c 0 1k
.control
op
wrdata out.txt v(b)
.endc
.end
