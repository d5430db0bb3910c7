* divider with its lower resistor in an included file
V1 a 0 dc 1
R1 a b 1k
.include "lower.inc"
.control
op
wrdata out.txt v(b)
.endc
.end
