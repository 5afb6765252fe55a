startup_forced: reference held at zero current at full supply, clock stopped, then +-10 mV decisions
.include ../cells/comparator.spice

.param period_ns=5
.param tper={period_ns*1n}
.param tstopped=100n
.param vcm=0.5

* the forced state is held only through the operating point, so the supply is already at its full value
vdd vdd 0 {vdd}
ibias vdd ibias_pin 10u
vperiod period_ref 0 {tper}
rperiod period_ref 0 1g
vstart start_ref 0 {tstopped}
rstart start_ref 0 1g

* clock low until tstopped, then running
vclk clk_src 0 pulse(0 {vdd} {tstopped+tper/2-25p} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 100

* +10 mV and -10 mV on alternate cycles after the clock starts
vseq seq_src 0 pwl(0 0.010 {tstopped+tper-100p} 0.010 {tstopped+tper} -0.010 {tstopped+2*tper-100p} -0.010 {tstopped+2*tper} 0.010 {tstopped+3*tper-100p} 0.010 {tstopped+3*tper} -0.010 {tstopped+4*tper-100p} -0.010 {tstopped+4*tper} 0.010) r={tstopped+2*tper}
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

* zero-current state of the self-biased reference and the tail it feeds
.ic v(xdut.xbias.na)={vdd} v(xdut.xbias.nb)=0 v(xdut.xbias.nr)={vdd} v(xdut.vtail)={vdd}

.control
set num_threads=1
save v(q) v(qb) v(xdut.vtail)
let per = @vperiod[dc]
let supply = @vdd[dc]
let tclock = @vstart[dc]
let cycles = 20
let first = 4
let tstop = tclock + (cycles + 0.5)*per + 20p
let errors = 0
let reference_ns = 0
let k = first
let tread = 0
let qv = 0
let qbv = 0
let even = 0
tran 10p $&tstop

* reference running: the tail gate leaves vdd
let vstarted = supply - 0.3
meas tran tref when v(xdut.vtail)=$&vstarted fall=1
let reference_ns = tref*1e9
print reference_ns

* decisions of clock cycles 4 to 19, read at the next sampling edge
while k lt cycles
  let tread = tclock + (k + 1.5)*per
  let qv = -1
  let qbv = -1
  meas tran qv find v(q) at=$&tread
  meas tran qbv find v(qb) at=$&tread
  if (qv lt -0.5) | (qbv lt -0.5)
    echo "startup_forced: no decision read"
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
