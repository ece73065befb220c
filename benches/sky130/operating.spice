* nic_osc bench load; iin_nom and rate_pred come from the configuration's operating point
.param cload=10f
