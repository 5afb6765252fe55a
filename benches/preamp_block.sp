preamp_block: gain and bandwidth of the preamp alone, loaded as in use, at code 32
.include ../cells/comparator.spice
.include preamp_load.inc

* 1 V differential ac through 250 ohm about 0.5 V
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}

vip sp vcm dc 0 ac 0.5
vin sn vcm dc 0 ac 0.5 180
rsp sp ip 250
rsn sn in 250
xc ip in op on op on hi 0 0 0 0 0 vdd 0 loaded_preamp
.control
set num_threads=1
op
ac dec 40 1e6 1e11

let g = v(op) - v(on)
let gdb = db(g)
meas ac g0 find gdb at=1e6
let g3 = g0 - 3
meas ac f3 when gdb=g3 fall=1
let bw = f3/1e6
echo "gain_db = $&g0"
echo "bw_mhz = $&bw"
.endc
.end
