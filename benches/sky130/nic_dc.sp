nic_osc DC characteristic at x
.include operating.spice

.param steps=960
.csparam vsupply={vdd}
.csparam iin_nom={iin_nom}
.csparam steps={steps}

vsup vdd 0 {vdd}
vgnd vss 0 0
iin vdd iin {iin_nom}
cl out vss {cload}
Xdut vdd vss iin x out nic_osc

* one sweep of vpath from 0 to 2*steps forces the current into x up to the top and back down,
* so the downward half starts from the last upward solution and any hysteresis shows
vpath path 0 0
bforce 0 x i={6*iin_nom}*(1 - 2*abs(v(path)/{steps} - 1))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let span = 6*iin_nom
let top = 2*steps
dc vpath 0 $&top 1

* split at the top
let forced = span*(1 - 2*abs(v(path)/steps - 1))
let up_current = forced[0,steps]
let up_x = v(x)[0,steps]
let down_current = forced[steps,2*steps]
let down_x = v(x)[steps,2*steps]
let points = length(forced)

setplot new
let current = dc1.up_current
let v(x) = dc1.up_x
setscale current
wrdata dc_up.txt v(x)

setplot new
let current = dc1.down_current
let v(x) = dc1.down_x
setscale current
wrdata dc_down.txt v(x)

echo nic_dc vdd $&vsupply iin_nom $&iin_nom steps $&steps points $&dc1.points > sweep.txt
.endc
.end
