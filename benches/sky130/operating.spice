* nic_osc bench load, with iin_nom and rate_pred in the configuration's operating point
.param cload=10f
