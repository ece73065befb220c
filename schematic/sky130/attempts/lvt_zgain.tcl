# Z gain into Y raised from 3 to 4
dict set sizing groups zmirror_p devices mzp1 units 8
dict set sizing groups zmirror_n devices mzn1 units 4
