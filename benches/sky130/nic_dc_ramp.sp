nic_osc jumps at x under a slow current ramp
.include operating.spice

.csparam vsupply={vdd}
.csparam iin_nom={iin_nom}
.csparam half={400/rate_pred}
.csparam step={0.02/rate_pred}

vsup vdd 0 {vdd}
vgnd vss 0 0
iin vdd iin {iin_nom}
cl out vss {cload}
Xdut vdd vss iin x out nic_osc

* 6 iin into x and back, each way over 400 predicted periods, from the operating point at -6 iin
iforce 0 x pwl(0 {-6*iin_nom} {400/rate_pred} {6*iin_nom} {800/rate_pred} {-6*iin_nom})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = 2*half
tran $&step $&stop
wrdata ramp.txt v(x)
echo nic_dc_ramp vdd $&vsupply iin_nom $&iin_nom half $&half > ramp_record.txt
.endc
.end
