# Cells left out at three corners, for the tests of points that equal a corner and of points never validated
model = "bsim4"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "test entry at nominal, no measurement behind it"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "kit_point"
reason = "test entry at kit_point, no measurement behind it"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "slow_hot"
reason = "test entry at slow_hot, no measurement behind it"
