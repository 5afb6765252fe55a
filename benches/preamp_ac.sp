preamp_ac: gain and bandwidth of the preamp as loaded in use, at codes 0, 32 and 63
.include ../cells/comparator.spice
.include preamp_load.inc

* 1 V differential ac through 250 ohm about 0.5 V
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

let g = v(op0) - v(on0)
let gdb = db(g)
meas ac g0 find gdb at=1e6
meas ac gpk max gdb
let g3 = g0 - 3
meas ac f3 when gdb=g3 fall=1
let pk = gpk - g0
let bw = f3/1e6
echo "code 0:"
echo "gain_db = $&g0"
echo "bw_mhz = $&bw"
echo "peaking_db = $&pk"

let g = v(op1) - v(on1)
let gdb = db(g)
meas ac g0 find gdb at=1e6
meas ac gpk max gdb
let g3 = g0 - 3
meas ac f3 when gdb=g3 fall=1
let pk = gpk - g0
let bw = f3/1e6
echo "code 32:"
echo "gain_db = $&g0"
echo "bw_mhz = $&bw"
echo "peaking_db = $&pk"

let g = v(op2) - v(on2)
let gdb = db(g)
meas ac g0 find gdb at=1e6
meas ac gpk max gdb
let g3 = g0 - 3
meas ac f3 when gdb=g3 fall=1
let pk = gpk - g0
let bw = f3/1e6
echo "code 63:"
echo "gain_db = $&g0"
echo "bw_mhz = $&bw"
echo "peaking_db = $&pk"
.endc
.end
