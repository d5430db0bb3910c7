* operating point without wrdata
V1 a 0 dc 1
R1 a 0 1k
.control
op
print v(a)
.endc
.end
