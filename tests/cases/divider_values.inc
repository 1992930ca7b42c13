* lower resistor of the divider
.param r2val=3k
