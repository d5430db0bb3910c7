model = "bsim4"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "no_such_corner"
reason = "test entry at a corner that signoff does not have"
