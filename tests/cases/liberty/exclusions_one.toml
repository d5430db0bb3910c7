# One cell left out of the nominal library, for the exclusion test
model = "bsim4"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "test entry, no measurement behind it"
