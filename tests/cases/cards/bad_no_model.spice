* luprox_bad_no_model
* Card for the reader tests: the card holds no subcircuit
.option scale=1.0u
* W and L default to zero, so an instance line without them fails
