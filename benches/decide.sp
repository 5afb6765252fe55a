decide: trip point, then -400, +2, +400, -2 mV about it, twice
.include ../cells/comparator.spice

.param period_ns=5
.param thold=100p
.param seq=0
.include chain.inc

* each cycle holds its test value until thold after the sampling edge, then swings to the opposite full scale
vseq seq_src 0 pwl(
+ 0 {-0.400*seq}  {tper/2+thold} {-0.400*seq}  {tper/2+thold+100p} {0.400*seq}
+ {tper-100p} {0.400*seq}  {tper} {0.002*seq}
+ {1.5*tper+thold} {0.002*seq}  {1.5*tper+thold+100p} {-0.400*seq}
+ {2*tper-100p} {-0.400*seq}  {2*tper} {0.400*seq}
+ {2.5*tper+thold} {0.400*seq}  {2.5*tper+thold+100p} {-0.400*seq}
+ {3*tper-100p} {-0.400*seq}  {3*tper} {-0.002*seq}
+ {3.5*tper+thold} {-0.002*seq}  {3.5*tper+thold+100p} {0.400*seq}
+ {4*tper-100p} {0.400*seq}  {4*tper} {-0.400*seq} ) r=0

.control
set num_threads=1
save v(q) v(qb) v(clk) v(xdut.hp) v(xdut.hn) v(xdut.outp) v(xdut.outn) v(xdut.latch_clk) i(vdd) i(ibias)
let per = @vperiod[dc]
let supply = @vdd[dc]
let tread = 2.4*per
let tstop = tread + 20p
let tfrom = 0.5*per
let tto = 8.5*per
let tripv = 0
let ivdd = 0
let power_mw = 0
let trip_mv = 0
let static_mv = 0
let decide_period_ns = per*1e9
let lo = -0.064
let hi = 0.064

* trip point, two cycles a step, 0.016 mV resolution
alterparam seq = 0
let k = 0
while k lt 13
  let mid = (lo + hi)/2
  alterparam trip = $&mid
  reset
  tran 10p $&tstop
  let qv = -1
  meas tran qv find v(q) at=$&tread
  if qv lt -0.5
    echo "decide: no decision read in the trip search"
    quit 1
  end
  if qv gt supply/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let tripv = (lo + hi)/2
if abs(tripv) gt 0.0635
  echo "decide: trip point outside the search bracket"
  quit 1
end
let trip_mv = 1000*tripv
print trip_mv

* preamp output at the latch instant with the input held at the trip point
alterparam trip = $&tripv
reset
tran 10p $&tstop
let half = supply/2
meas tran tlatch when v(xdut.latch_clk)=$&half rise=2
meas tran static_v find v(xdut.outp) at=$&tlatch
meas tran static_n find v(xdut.outn) at=$&tlatch
let static_mv = 1000*(static_v - static_n)
print static_mv

* sequence about the trip point
alterparam trip = $&tripv
alterparam seq = 1
reset
let tstop = 8.5*per + 20p
tran 5p $&tstop
meas tran ivdd avg i(vdd) from=$&tfrom to=$&tto
let power_mw = -1000*ivdd*supply
print power_mw
linearize v(q) v(qb) v(clk) v(xdut.hp) v(xdut.hn) v(xdut.outp) v(xdut.outn) v(xdut.latch_clk)
wrdata decide.dat v(q) v(qb) v(clk) v(xdut.hp) v(xdut.hn) v(xdut.outp) v(xdut.outn) v(xdut.latch_clk)
print decide_period_ns
.endc
.end
