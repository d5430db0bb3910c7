* two voltage sources in parallel; the operating point fails and ngspice exits 1
V1 a 0 dc 1
V2 a 0 dc 2
R1 a 0 1k
.control
op
wrdata out.txt v(a)
.endc
.end
