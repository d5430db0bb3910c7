# The exclusions that the first, charge-based model had at commit aeb921f, as a case of entries measured on another model
# Each cell whose delay or slew misses ngspice at a corner is left out of that
# corner's library whole; the reason gives its largest miss. The entries hold for
# the device model named below, on which they were measured.

model = "charge"

[[exclusion]]
cell = "luprox_inv_1"
corner = "fast_cold"
reason = "slew A-Y/rise/between the table gives 434.3 ps at slew 495.2 ps (a straight ramp), load 44.59 fF; ngspice 394.1 ps (+10.2%, allowed 19.7 ps) from A=1; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_inv_1"
corner = "kit_point"
reason = "delay A-Y/fall/between the table gives 106.8 ps at slew 1042 ps (a straight ramp), load 4.78 fF; ngspice 118 ps (-9.4%, allowed 5.9 ps) from A=0; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_inv_1"
corner = "nominal"
reason = "slew A-Y/rise/between the table gives 87.34 ps at slew 37.48 ps (a straight ramp), load 7.472 fF; ngspice 83.13 ps (+5.1%, allowed 4.16 ps) from A=1; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_inv_1"
corner = "skew_np"
reason = "delay A-Y/rise the table gives -20.08 ps at slew 913.5 ps (a straight ramp), load 0.5 fF; ngspice -12.57 ps (+59.8%, allowed 2 ps) from A=1"

[[exclusion]]
cell = "luprox_inv_1"
corner = "skew_pn"
reason = "slew A-Y/rise the table gives 604.5 ps at slew 59.7 ps (a straight ramp), load 34.79 fF; ngspice 526.7 ps (+14.8%, allowed 26.3 ps) from A=1"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "fast_cold"
reason = "slew B-Y/rise the table gives 37.96 ps at slew 76.5 ps (a straight ramp), load 0.977 fF; ngspice 34.35 ps (+10.5%, allowed 2 ps) from A=1 B=1"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "kit_point"
reason = "delay B-Y/fall/between the table gives 77.78 ps at slew 495.2 ps (a straight ramp), load 1.252 fF; ngspice 84.11 ps (-7.5%, allowed 4.21 ps) from A=1 B=0; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "nominal"
reason = "slew A-Y/rise/between the table gives 39.97 ps at slew 68.1 ps (a straight ramp), load 1.957 fF; ngspice 37.89 ps (+5.5%, allowed 2 ps) from A=1 B=1; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "skew_np"
reason = "delay A-Y/rise/between the table gives 32.4 ps at slew 301.6 ps (a straight ramp), load 1.252 fF; ngspice 38.91 ps (-16.7%, allowed 2 ps) from A=1 B=1; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "skew_pn"
reason = "slew A-Y/rise the table gives 943.2 ps at slew 76.5 ps (a straight ramp), load 54.38 fF; ngspice 822.7 ps (+14.6%, allowed 41.1 ps) from A=1 B=1"

[[exclusion]]
cell = "luprox_nand2_1"
corner = "slow_hot"
reason = "slew A-Y/fall the table gives 38.59 ps at slew 59.7 ps (a straight ramp), load 1.527 fF; ngspice 42.33 ps (-8.8%, allowed 2.12 ps) from A=0 B=1"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "fast_cold"
reason = "slew A-Y/rise the table gives 89.43 ps at slew 13.48 ps (a straight ramp), load 2.984 fF; ngspice 78.35 ps (+14.1%, allowed 3.92 ps) from A=1 B=0"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "kit_point"
reason = "delay B-Y/fall/between the table gives 141.8 ps at slew 1335 ps (a straight ramp), load 4.78 fF; ngspice 161.4 ps (-12.1%, allowed 8.07 ps) from A=0 B=0; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "nominal"
reason = "slew B-Y/rise the table gives 1177 ps at slew 434.1 ps (a straight ramp), load 54.38 fF; ngspice 1118 ps (+5.3%, allowed 55.9 ps) from A=0 B=1"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "skew_np"
reason = "delay B-Y/rise the table gives 46.4 ps at slew 712.8 ps (a straight ramp), load 0.5 fF; ngspice 51.62 ps (-10.1%, allowed 2.58 ps) from A=0 B=1"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "skew_pn"
reason = "slew B-Y/rise/between the table gives 461 ps at slew 37.48 ps (a straight ramp), load 11.68 fF; ngspice 408.4 ps (+12.9%, allowed 20.4 ps) from A=0 B=1; if the entries around it are right, the index needs more points"

[[exclusion]]
cell = "luprox_nor2_1"
corner = "slow_hot"
reason = "slew A-Y/rise the table gives 391.5 ps at slew 46.59 ps (a straight ramp), load 14.24 fF; ngspice 413.9 ps (-5.4%, allowed 20.7 ps) from A=1 B=0"
