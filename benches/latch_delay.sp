latch_delay: clock to sb or rb falling, +-2 mV at the preamp output common mode, sr_latch load
.include ../cells/latch.spice
.include ../cells/sr_latch.spice

.param period_ns=5
.param tper={period_ns*1n}
.param vcm=0.95
.param vin=0.002

vdd vdd 0 {vdd}
vperiod period_ref 0 {tper}
rperiod period_ref 0 1g

* reset for the first half period, then a decision on every rising edge
vclk clk_src 0 pulse(0 {vdd} {tper/2} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 100

* input sign +, -, +, - on the four decisions, changed while the latch is in reset
vsign sign_src 0 pwl(0 1 {tper-50p} 1 {tper+50p} -1 {2*tper-50p} -1 {2*tper+50p} 1 {3*tper-50p} 1 {3*tper+50p} -1)
evinp inp_src 0 vol='vcm + vin/2*v(sign_src)'
evinn inn_src 0 vol='vcm - vin/2*v(sign_src)'
rinp inp_src inp 2k
rinn inn_src inn 2k

xdut inp inn clk sb rb vdd 0 latch
xsr sb rb q qb vdd 0 sr_latch
cq q 0 20f
cqb qb 0 20f

.control
set num_threads=1
save v(clk) v(sb) v(rb) v(q)
let per = @vperiod[dc]
let supply = @vdd[dc]
let half = supply/2
let cycles = 4
let tstop = (cycles + 0.5)*per
tran 1p $&tstop

* the first two decisions settle the sr_latch, the last two are read
* the sign alternates, so q changes on every decision
let delay_pos_ns = -1
let delay_neg_ns = -1
let q_delay_ns = -1
let k = 3
while k le cycles
  let tclk = -1
  let tout = -1
  let tq = -1
  meas tran tclk when v(clk)=$&half rise=$&k
  if tclk lt 0
    echo "latch_delay: no clock edge"
    quit 1
  end
  let odd = k - 2*floor(k/2)
  if odd = 1
    meas tran tout when v(sb)=$&half fall=1 td=$&tclk
  else
    meas tran tout when v(rb)=$&half fall=1 td=$&tclk
  end
  meas tran tq when v(q)=$&half cross=1 td=$&tclk
  if (tout lt tclk) | (tout gt tclk + per/2) | (tq lt tout) | (tq gt tclk + per/2)
    echo "latch_delay: no decision after the clock edge"
    quit 1
  end
  if odd = 1
    let delay_pos_ns = (tout - tclk)*1e9
  else
    let delay_neg_ns = (tout - tclk)*1e9
  end
  if (tq - tclk)*1e9 gt q_delay_ns
    let q_delay_ns = (tq - tclk)*1e9
  end
  let k = k + 1
end
let delay_ns = delay_pos_ns
if delay_neg_ns gt delay_pos_ns
  let delay_ns = delay_neg_ns
end
print delay_pos_ns delay_neg_ns q_delay_ns
print delay_ns
.endc
.end
