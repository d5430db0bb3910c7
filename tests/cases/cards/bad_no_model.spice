* luprox_bad_no_model
* Written by card_cases (tests/model/card_cases.cpp) for the reader tests: the card holds no subcircuit
* Point: hand values at l=0.18 um
* Length: 0.18 um
.option scale=1.0u
* W and L default to zero, so an instance line without them fails. Each model is a bin
* that holds only the length above and the type's width, at one finger.
