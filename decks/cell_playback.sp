* luprox playback of {{cell}} {{arc}} on card {{card_name}} at {{temp}} C
.include "{{card}}"
.temp {{temp}}
.options reltol=1e-4

{{netlist}}

* Supply and wells on their rails; the switching input is a straight ramp from 0 s
vpwr vpwr 0 1.8
{{sources}}
xdut {{nodes}} {{cell}}
cload {{output}} 0 {{load}}

* The maximum step is the luprox solver's own
.control
set wr_singlescale
tran {{first_step}} {{stop}} 0 {{max_step}}
wrdata transient.txt v({{input}}) v({{output}}) i(vpwr) i({{input_source}})
.endc
.end
