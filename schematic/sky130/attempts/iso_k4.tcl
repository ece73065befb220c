# Z mirrors into y at 4:1 in place of 3:1, for more loop gain at y where M3 and the sink lose saturation
dict set sizing groups zmirror_p devices mzp1 units 16
dict set sizing groups zmirror_n devices mzn1 units 4
