* first part, naming a file beside the deck
.inc ../second.inc
*.include "commented.inc"
