# NIC resistor string at 3 units in place of 2, for a wider window at x with low R
dict set sizing resistors strings r units 3
