startup: supply ramp from 0 V with the clock running, then +-10 mV decisions
.include ../cells/comparator.spice

.param period_ns=5
.param tper={period_ns*1n}
.param tramp=100n
.param vcm=0.5

* supply ramps with the clock running, final value referenced for the thresholds
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias_pin 10u
vsupply supply_ref 0 {vdd}
rsupply supply_ref 0 1g
vperiod period_ref 0 {tper}
rperiod period_ref 0 1g
vclk clk_src 0 pulse(0 {vdd} {tper/2-25p} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 100

* +10 mV and -10 mV on alternate cycles, changing as clk falls
vseq seq_src 0 pwl(0 0.010 {tper-100p} 0.010 {tper} -0.010 {2*tper-100p} -0.010 {2*tper} 0.010) r=0
evinp inp_src 0 vol='vcm + v(seq_src)/2'
evinn inn_src 0 vol='vcm - v(seq_src)/2'
rinp inp_src vinp 250
rinn inn_src vinn 250
vcmp vcm_src 0 {vcm}
rcmp vcm_src vcm_p 250
rcmn vcm_src vcm_n 250

* code 32, trim_en low
rt5 vdd trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rten 0 trim_en 1k

xdut vinp vinn vcm_p vcm_n clk ibias_pin trim5 trim4 trim3 trim2 trim1 trim0 trim_en q qb vdd 0 comparator
cq q 0 20f
cqb qb 0 20f

.control
set num_threads=1
save v(q) v(qb)
let per = @vperiod[dc]
let supply = @vsupply[dc]
let cycles = 50
let first = 30
let tstop = (cycles + 0.5)*per + 20p
let errors = 0
let k = first
let tread = 0
let qv = 0
let qbv = 0
tran 10p $&tstop

* decisions of cycles 30 to 49, from 50 ns after the supply reaches its final value, read at the next sampling edge
while k lt cycles
  let tread = (k + 1.5)*per
  let qv = -1
  let qbv = -1
  meas tran qv find v(q) at=$&tread
  meas tran qbv find v(qb) at=$&tread
  if (qv lt -0.5) | (qbv lt -0.5)
    echo "startup: no decision read"
    quit 1
  end
  let high = (qv gt 0.9*supply) & (qbv lt 0.1*supply)
  let low = (qv lt 0.1*supply) & (qbv gt 0.9*supply)
  let even = k - 2*floor(k/2)
  if even = 0
    if high = 0
      let errors = errors + 1
    end
  else
    if low = 0
      let errors = errors + 1
    end
  end
  let k = k + 1
end
print errors
.endc
.end
