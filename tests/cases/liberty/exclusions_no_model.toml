# An exclusions file that does not name the model its entries were measured on
[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "test entry"
