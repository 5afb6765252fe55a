trip_code: trip point of the whole chain at one trim code
.include ../cells/comparator.spice

.param period_ns=5
vseq seq_src 0 0
.include ../benches/chain.inc

* code reference, read back in the control block
vcode code_ref 0 {code}
rcode code_ref 0 1g

.control
set num_threads=1
save v(q)
let per = @vperiod[dc]
let supply = @vdd[dc]
let code = @vcode[dc]
let tread = 2.4*per
let tstop = tread + 20p

* bisection over the whole trim range, two cycles a step, 0.016 mV resolution
let lo = -0.064
let hi = 0.064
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
    echo "trip_code: no decision read"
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
  echo "trip_code: trip point below the search bracket at code $&code"
  quit 1
end
if hi = floor_hi
  echo "trip_code: trip point above the search bracket at code $&code"
  quit 1
end

let trip_mv = 1000*(lo + hi)/2
echo "code = $&code"
echo "trip_mv = $&trip_mv"
.endc
.end
