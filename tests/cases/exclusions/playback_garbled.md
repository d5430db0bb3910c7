# Corner playback

A made-up playback summary for the exclusion tests: a share that is not a number.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | luprox_inv_1 | A->Y rise | 0.10 | 0.20 | slew at 5 ps, 0.5 fF | 0.40 | many | slew at 1500 ps, 85 fF | model miss |
