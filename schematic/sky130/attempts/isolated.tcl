# n pair in isolated p-wells, each tied to its own source
dict set sizing groups pair_n devices m1 b y
dict set sizing groups pair_n devices m3 b x
