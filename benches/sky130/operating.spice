* nic_osc operating point shared by the sky130 benches
.param iin_nom=12u
.param rate_pred=97e6
.param cload=10f
