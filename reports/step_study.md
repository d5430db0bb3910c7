# Maximum step of the validation decks

<!-- Written by luprox step-study --corner fast_cold --steps 8,4,2,1,0.5,0.25,0.125 --workers 2 -->

ngspice runs the kit at fast_cold (L 0.15 um) with `reltol=1e-4`, on every arc, side state and input edge of each cell at the dense grid's fastest entry (5 ps into 0.5 fF) and its slowest (1500 ps into 85 fF), at a maximum step halved from 8 ps to 0.125 ps. Each step's error is taken against the finest step, as a share of the reference bound of 0.5% or 0.1 ps, whichever is larger, and is the worst of delay and slew over the cell's cases. The chosen step is the widest whose share, and that of every finer step, is at most 1.

| maximum step (ps) | luprox_inv_1 | luprox_mux2_1 | luprox_nand2_1 | luprox_nor2_1 | worst |
|---|---|---|---|---|---|
| 8 | 10.40 | 15.06 | 10.74 | 13.81 | 15.06 |
| 4 | 6.33 | 3.93 | 3.49 | 3.61 | 6.33 |
| 2 | 1.70 | 0.93 | 0.74 | 1.19 | 1.70 |
| 1 | 0.43 | 0.24 | 0.18 | 0.23 | 0.43 |
| 0.5 | 0.09 | 0.05 | 0.05 | 0.08 | 0.09 |
| 0.25 | 0.01 | 0.01 | 0.01 | 0.02 | 0.02 |
| 0.125 | reference | reference | reference | reference | reference |

Chosen maximum step: 1 ps, where the worst share is 0.43. At that step ngspice takes per transient, less its start-up of 0.23 s: luprox_inv_1 50.0 ms, luprox_mux2_1 150.4 ms, luprox_nand2_1 100.4 ms, luprox_nor2_1 123.4 ms.
The worst case there is luprox_inv_1 A->Y fall slew at 5 ps into 0.5 fF (-): 5.475 ps against 5.431 ps.
