# One cell left out everywhere and one at nominal
model = "bsim4"

[[exclusion]]
cell = "luprox_inv_1"
corner = "*"
reason = "test entry for every point, no measurement behind it"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "test entry at nominal, no measurement behind it"
