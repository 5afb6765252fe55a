preamp_ac: gain, bandwidth and headroom of the loaded preamp at codes 0, 32 and 63
.include ../cells/comparator.spice

* one copy a code, loaded by the dac and the latch in reset, 1 V differential ac through 250 ohm
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}

* code 0
iib0 vdd ib0 10u
xb0 ib0 vtail0 vload0 vdac0 vcg0 vdd 0 bias
vip0 sp0 vcm dc 0 ac 0.5
vin0 sn0 vcm dc 0 ac 0.5 180
rsp0 sp0 ip0 250
rsn0 sn0 in0 250
xp0 ip0 in0 op0 on0 op0 on0 vtail0 vload0 ib0 vcg0 vdd 0 preamp
xd0 0 0 0 0 0 0 0 op0 on0 vdac0 vdd 0 trim_dac
xl0 op0 on0 0 sb0 rb0 vdd 0 latch

* code 32
iib1 vdd ib1 10u
xb1 ib1 vtail1 vload1 vdac1 vcg1 vdd 0 bias
vip1 sp1 vcm dc 0 ac 0.5
vin1 sn1 vcm dc 0 ac 0.5 180
rsp1 sp1 ip1 250
rsn1 sn1 in1 250
xp1 ip1 in1 op1 on1 op1 on1 vtail1 vload1 ib1 vcg1 vdd 0 preamp
xd1 hi 0 0 0 0 0 0 op1 on1 vdac1 vdd 0 trim_dac
xl1 op1 on1 0 sb1 rb1 vdd 0 latch

* code 63
iib2 vdd ib2 10u
xb2 ib2 vtail2 vload2 vdac2 vcg2 vdd 0 bias
vip2 sp2 vcm dc 0 ac 0.5
vin2 sn2 vcm dc 0 ac 0.5 180
rsp2 sp2 ip2 250
rsn2 sn2 in2 250
xp2 ip2 in2 op2 on2 op2 on2 vtail2 vload2 ib2 vcg2 vdd 0 preamp
xd2 hi hi hi hi hi hi 0 op2 on2 vdac2 vdd 0 trim_dac
xl2 op2 on2 0 sb2 rb2 vdd 0 latch
.control
set num_threads=1
op

* smallest vds - vdsat of M1 and Mf, both sides
let a0 = abs(@m.xp0.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xp0.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let b = abs(@m.xp0.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xp0.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if b < a0
  let a0 = b
end
let b = abs(@m.xp0.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xp0.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if b < a0
  let a0 = b
end
let b = abs(@m.xp0.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xp0.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if b < a0
  let a0 = b
end
let a0 = a0*1000
set vm0 = "$&a0"

let a1 = abs(@m.xp1.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xp1.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let b = abs(@m.xp1.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xp1.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if b < a1
  let a1 = b
end
let b = abs(@m.xp1.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xp1.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if b < a1
  let a1 = b
end
let b = abs(@m.xp1.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xp1.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if b < a1
  let a1 = b
end
let a1 = a1*1000
set vm1 = "$&a1"

let a2 = abs(@m.xp2.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xp2.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let b = abs(@m.xp2.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xp2.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if b < a2
  let a2 = b
end
let b = abs(@m.xp2.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xp2.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if b < a2
  let a2 = b
end
let b = abs(@m.xp2.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds])-abs(@m.xp2.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if b < a2
  let a2 = b
end
let a2 = a2*1000
set vm2 = "$&a2"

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
echo "vds_margin_mv = $vm0"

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
echo "vds_margin_mv = $vm1"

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
echo "vds_margin_mv = $vm2"
.endc
.end
