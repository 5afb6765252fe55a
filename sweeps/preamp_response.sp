preamp_response: differential gain of the loaded preamp against frequency at codes 0, 32 and 63
.include ../cells/comparator.spice
.include ../benches/preamp_load.inc

* 1 V differential ac through 250 ohm about 0.5 V, as in the preamp_ac testbench
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}

* code 0
vip0 sp0 vcm dc 0 ac 0.5
vin0 sn0 vcm dc 0 ac 0.5 180
rsp0 sp0 ip0 250
rsn0 sn0 in0 250
xc0 ip0 in0 op0 on0 op0 on0 0 0 0 0 0 0 vdd 0 loaded_preamp

* code 32
vip1 sp1 vcm dc 0 ac 0.5
vin1 sn1 vcm dc 0 ac 0.5 180
rsp1 sp1 ip1 250
rsn1 sn1 in1 250
xc1 ip1 in1 op1 on1 op1 on1 hi 0 0 0 0 0 vdd 0 loaded_preamp

* code 63
vip2 sp2 vcm dc 0 ac 0.5
vin2 sn2 vcm dc 0 ac 0.5 180
rsp2 sp2 ip2 250
rsn2 sn2 in2 250
xc2 ip2 in2 op2 on2 op2 on2 hi hi hi hi hi hi vdd 0 loaded_preamp
.control
set num_threads=1
op
ac dec 40 1e6 1e11

let gain_code0 = db(v(op0) - v(on0))
let gain_code32 = db(v(op1) - v(on1))
let gain_code63 = db(v(op2) - v(on2))
meas ac gain_db_code0 find gain_code0 at=1e6
meas ac gain_db_code32 find gain_code32 at=1e6
meas ac gain_db_code63 find gain_code63 at=1e6

* one frequency column, then one gain column a code, named in the first line
set wr_singlescale
set wr_vecnames
wrdata preamp_response.txt gain_code0 gain_code32 gain_code63
.endc
.end
