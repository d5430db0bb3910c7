model = "bsim4"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
