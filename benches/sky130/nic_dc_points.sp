nic_osc slope at x from two operating points around zero current
.include operating.spice

.csparam step_current={iin_nom/30}

vsup vdd 0 {vdd}
vgnd vss 0 0
iin vdd iin {iin_nom}
cl out vss {cload}
Xdut vdd vss iin x out nic_osc
iforce 0 x 0

.control
set num_threads=1
let low = -step_current
alter iforce dc = $&low
op
let x_low = v(x)
alter iforce dc = $&step_current
op
let x_high = op2.v(x)
let slope = (x_high - op1.x_low)/(2*step_current)/1e3
echo slope_points_kohm = $&slope
.endc
.end
