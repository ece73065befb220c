# reference divider at 6 over 7 units, ref 7/13 of vdd, for more room at the sink at the cost of the source
dict set sizing resistors strings rtop units 6
dict set sizing resistors strings rbot units 7
