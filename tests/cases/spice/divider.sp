* resistive divider
V1 a 0 dc 1
R1 a b 1k
R2 b 0 3k
.control
op
wrdata out.txt v(b)
.endc
.end
