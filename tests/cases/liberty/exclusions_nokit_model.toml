# An exclusions file naming a model that luprox does not have
model = "nokit"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "test entry"
