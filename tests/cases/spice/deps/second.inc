* second part
R1 a 0 1k
