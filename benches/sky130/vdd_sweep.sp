nic_osc rate at five supplies from 1.5 V to 1.98 V
.include operating.spice

.csparam first={32/rate_pred}
.csparam step={0.01/rate_pred}

vsup vdd 0 {vdd}
vgnd vss 0 0
iin vdd iin {iin_nom}
cl out vss {cload}
Xdut vdd vss iin x out nic_osc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let need = 32
let cap = 16*first
echo > window.txt

* the corner's own supply is replaced at each point
let index = 0
foreach point s1 s2 s3 s4 s5
  let supply = 1.5 + 0.12*index
  let index = index + 1
  alter vsup dc = $&supply

  stop when time > $&first
  tran $&step $&cap 0 $&step
  let busy = 1
  let passes = 0
  dowhile busy > 0
    let n = length(time)
    let now = time[n-1]
    let high = v(out) gt 0.9*supply
    let low = v(out) lt 0.1*supply
    let rises = (high[1,n-1] - high[0,n-2]) gt 0
    let falls = (low[1,n-1] - low[0,n-2]) gt 0
    let have = mean(rises)*(n-1)
    let fall_count = mean(falls)*(n-1)
    if fall_count < have
      let have = fall_count
    end
    if have >= need
      let busy = 0
    end
    let passes = passes + 1
    if now >= 0.999*cap
      let busy = 0
    end
    if passes >= 12
      let busy = 0
    end
    if busy > 0
      let later = 4*now
      if have >= 3
        let edges = time[1,n-1]*rises
        let last = vecmax(edges)
        let edges = edges*(edges lt last)
        let period = last - vecmax(edges)
        let later = now + (need - have + 2)*period
      end
      if later > cap
        let later = cap
      end
      delete all
      stop when time > $&later
      resume
    end
  end
  delete all

  wrdata {$point}.txt v(out) i(vsup)
  echo $point vdd $&supply first $&first stop $&now >> window.txt
end
.endc
.end
