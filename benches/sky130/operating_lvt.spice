* operating point of the low-threshold variant, whose sizing dict is not rodnic's
.param iin_nom=15u
.param rate_pred=70e6
