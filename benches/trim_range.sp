trim_range: trip points at codes 32, 0 and 63
.include ../cells/comparator.spice

.param period_ns=5
vseq seq_src 0 0
.include chain.inc

.control
set num_threads=1
save v(q)
let per = @vperiod[dc]
let supply = @vdd[dc]
let tread = 2.4*per
let tstop = tread + 20p
let trips = vector(3)
let codes = vector(3)
let lo = 0
let hi = 0
let mid = 0
let k = 0
let j = 0

* bisection at each code, two cycles a step, 0.016 mV resolution
while j lt 3
  if j = 0
    let code = 32
    let lo = -0.064
    let hi = 0.064
  end
  if j = 1
    let code = 0
    let lo = -0.128
    let hi = 0
  end
  if j = 2
    let code = 63
    let lo = 0
    let hi = 0.128
  end
  alterparam code = $&code
  let floor_lo = lo
  let floor_hi = hi
  let k = 0
  while k lt 13
    let mid = (lo + hi)/2
    alterparam trip = $&mid
    reset
    tran 10p $&tstop
    let qv = -1
    meas tran qv find v(q) at=$&tread
    if qv lt -0.5
      echo "trim_range: no decision read"
      quit 1
    end
    if qv gt supply/2
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  if lo = floor_lo
    echo "trim_range: trip point below the search bracket at code $&code"
    quit 1
  end
  if hi = floor_hi
    echo "trim_range: trip point above the search bracket at code $&code"
    quit 1
  end
  let trips[j] = 1000*(lo + hi)/2
  let codes[j] = code
  let j = j + 1
end

let trip32_mv = trips[0]
let up_mv = trips[2] - trips[0]
let down_mv = trips[0] - trips[1]
let step_mv = (trips[2] - trips[1])/63
print trip32_mv up_mv down_mv step_mv
.endc
.end
