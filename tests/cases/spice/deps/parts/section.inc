* section part
R2 a 0 2k
