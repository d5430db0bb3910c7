* library with one section
.lib typical
.include "first.inc"
.include "section.inc"
.endl typical
