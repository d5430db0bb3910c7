* luprox step study test of {{cell}} {{arc}} at {{label}}, a deck that quits before its transients run
{{header}}
.options reltol=1e-4

{{netlist}}

* Supply and wells on their rails; the switching input is a straight ramp from 0 s
vpwr vpwr 0 1.8
{{sources}}
xdut {{nodes}} {{cell}}
cload {{output}} 0 {{load}}

* One transient per edge, each with its own ramp, levels, load and steps
.control
set wr_singlescale
quit
{{runs}}
.endc
.end
