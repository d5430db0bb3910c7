# Read one Liberty file and list its cells
set library $env(LUPROX_LIBRARY)
read_liberty $library
set cells [get_lib_cells */*]
puts "read_library: [llength $cells] cells in $library"
if {[llength $cells] == 0} {
  puts "Error: no cell in $library"
  exit 1
}
exit 0
