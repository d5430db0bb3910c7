* lower resistor of the divider
R2 b 0 3k
