# Every cell left out of the nominal library, for the empty-library test
model = "bsim4"

[[exclusion]]
cell = "luprox_inv_1"
corner = "nominal"
reason = "test entry, no measurement behind it"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "nominal"
reason = "test entry, no measurement behind it"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "test entry, no measurement behind it"

[[exclusion]]
cell = "luprox_mux2_1"
corner = "nominal"
reason = "test entry, no measurement behind it"
