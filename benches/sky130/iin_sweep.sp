nic_osc rate over one decade of input current
.include operating.spice

.csparam vsupply={vdd}
.csparam iin_nom={iin_nom}
.csparam first_nom={32/rate_pred}
.csparam step_nom={0.01/rate_pred}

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
echo > window.txt

* the window of each point scales with the current ratio
let index = 0
foreach point low mid high
  let index = index + 1
  let ratio = 1/3
  if index = 2
    let ratio = 1
  end
  if index = 3
    let ratio = 10/3
  end
  let current = iin_nom*ratio
  let first = first_nom/ratio
  let step = step_nom/ratio
  let cap = 16*first
  alter iin dc = $&current

  stop when time > $&first
  tran $&step $&cap 0 $&step
  let busy = 1
  let passes = 0
  dowhile busy > 0
    let n = length(time)
    let now = time[n-1]
    let high = v(out) gt 0.9*vsupply
    let low = v(out) lt 0.1*vsupply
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
  echo $point vdd $&vsupply first $&first stop $&now current $&current >> window.txt
end
.endc
.end
