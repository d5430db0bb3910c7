* luprox cell transient of {{cell}} {{arc}} at {{label}}
{{header}}
.include "{{netlist}}"
.options reltol=1e-4

* Supply and wells on their rails; the switching input is a straight ramp from 0 s
vpwr vpwr 0 1.8
{{sources}}
xdut {{nodes}} {{cell}}
cload {{output}} 0 {{load}}

.control
set wr_singlescale
tran 1p {{stop}} 0 2p
wrdata transient.txt v({{input}}) v({{output}}) i(vpwr) i({{input_source}})
.endc
.end
