* chain stimulus shared by the transient benches
.param tper={period_ns*1n}
.param trip=0
.param vcm=0.5
.param code=32 en=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supply, bias and period reference
vdd vdd 0 {vdd}
ibias vdd ibias_pin 10u
vperiod period_ref 0 {tper}
rperiod period_ref 0 1g

* clock, 100 ohm source, 50 ps edges, rising at tper/2
vclk clk_src 0 pulse(0 {vdd} {tper/2-25p} 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 100

* input about the trip point, 250 ohm each side
evinp inp_src 0 vol='vcm + (trip + v(seq_src))/2'
evinn inn_src 0 vol='vcm - (trip + v(seq_src))/2'
rinp inp_src vinp 250
rinn inn_src vinn 250
vcmp vcm_src 0 {vcm}
rcmp vcm_src vcm_p 250
rcmn vcm_src vcm_n 250

* trim code (offset binary) and trim_en from 1 k sources
vt5 t5 0 {b5*vdd}
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vten ten 0 {en*vdd}
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
rten ten trim_en 1k

xdut vinp vinn vcm_p vcm_n clk ibias_pin trim5 trim4 trim3 trim2 trim1 trim0 trim_en q qb vdd 0 comparator
cq q 0 20f
cqb qb 0 20f
