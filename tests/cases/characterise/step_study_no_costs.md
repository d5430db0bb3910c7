# Maximum step of the validation decks

Chosen maximum step: 1 ps, where the worst share is 0.43.
