model = "bsim4"

[[exclusion]]
cell = "luprox_xor9_1"
corner = "*"
reason = "test entry for a cell that does not exist"
