# bias source and sink at 5 units on the 4-unit diodes, 1.25 times the input current
dict set sizing groups bias_n devices mb1 units 5
dict set sizing groups bias_p devices mb4 units 5
