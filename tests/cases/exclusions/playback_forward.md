# Corner playback

A made-up playback summary for the exclusion tests: nominal inv_1 passes, slow_hot inv_1 misses its model share just past 1 on
one arc and by more on the other, listed in the order given by the file name.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| nominal | luprox_inv_1 | A->Y fall | 0.10 | 0.20 | slew at 5 ps, 0.5 fF | 1.00 | 0.90 | delay at 5 ps, 0.5 fF | pass |
| slow_hot | luprox_inv_1 | A->Y fall | 0.10 | 0.20 | slew at 5 ps, 0.5 fF | 1.01 | 0.30 | delay at 5 ps, 85 fF | model miss |
| slow_hot | luprox_inv_1 | A->Y rise | 0.10 | 0.20 | slew at 5 ps, 0.5 fF | 0.40 | 2.50 | slew at 1500 ps, 85 fF | model miss |
