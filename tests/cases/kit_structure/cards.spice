* Made-up cards for the kit structure tests; no value comes from a kit

.model demo_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 2E-7 wmin = 5E-7
+ wmax = 1E-6 version = 4.5 binunit = 2
+ toxe = 5E-9 toxm = 5E-9 dtox = 0
+ k3 = 80 lk3 = 1E-8 k3b = 0
+ wint = {1E-8+made_up_offset} lint = 2E-9 dlc = 2E-9
+ dwc = 1.234567E-8 pk3b = {0*made_up_scale}
+ cgsl = {0/made_up_ratio} cgdl = {made_up_overlap/made_up_ratio}
+ pvth0 = 0 noia = 1E40 lku0 = 3E-8
+ u0 = 0.04 ua = 1E-9

.model demo_model.2 nmos
+ level = 54 lmin = 2E-7 lmax = 3E-7 wmin = 5E-7
+ wmax = 1E-6 version = 4.5 binunit = 2
+ toxe = 5E-9 toxm = 5E-9 dtox = 0
+ k3 = 80 k3b = 0 wk3b = 0
+ wint = {1E-8+made_up_offset} lint = 2E-9 dlc = 3E-9
+ cgsl = {0/made_up_ratio}
+ u0 = 0.067 ua = 1E-9 ub = 2.5E-19
