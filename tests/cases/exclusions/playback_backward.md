# Corner playback

A made-up playback summary for the exclusion tests: the rows of playback_forward.md with the two slow_hot arcs
in the other order, and a solver share past 1 on nominal inv_1.

| corner | cell | arc | solver delay | solver slew | worst solver entry | model delay | model slew | worst model entry | result |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | luprox_inv_1 | A->Y rise | 0.10 | 0.20 | slew at 5 ps, 0.5 fF | 0.40 | 2.50 | slew at 1500 ps, 85 fF | model miss |
| slow_hot | luprox_inv_1 | A->Y fall | 0.10 | 0.20 | slew at 5 ps, 0.5 fF | 1.01 | 0.30 | delay at 5 ps, 85 fF | model miss |
| nominal | luprox_inv_1 | A->Y fall | 1.02 | 0.20 | slew at 5 ps, 0.5 fF | 1.00 | 0.90 | delay at 5 ps, 0.5 fF | solver miss |
