# Maximum step of the validation decks

Chosen maximum step: 1 ps, where the worst share is 0.43. At that step ngspice takes per transient, less its start-up of 0.21 s: luprox_inv_1 66.3 ms, luprox_mux2_1 fast.
