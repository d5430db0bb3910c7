* deck whose files name further files
.include "parts/first.inc"
.lib parts/library.lib typical
.control
pre_osdi parts/model.osdi
.endc
.end
