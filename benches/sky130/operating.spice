* nic_osc operating point shared by the sky130 benches
.param iin_nom=15u
.param rate_pred=70e6
.param cload=10f
