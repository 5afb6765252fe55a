preamp_margins: saturation margins of M1, M2 and Mf in the loaded preamp, codes 0, 32 and 63
.include ../cells/comparator.spice
.include preamp_load.inc

* device parameters are read by instance name, so this runs on the schematic only
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}
xc0 vcm vcm op0 on0 op0 on0 0 0 0 0 0 0 vdd 0 loaded_preamp
xc1 vcm vcm op1 on1 op1 on1 hi 0 0 0 0 0 vdd 0 loaded_preamp
xc2 vcm vcm op2 on2 op2 on2 hi hi hi hi hi hi vdd 0 loaded_preamp

.control
set num_threads=1
op

let m = 1000*(abs(@m.xc0.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc0.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "code 0 xm1p:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc0.xp.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc0.xp.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "code 0 xm1n:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc0.xp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc0.xp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 0 xm2p:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc0.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc0.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 0 xm2n:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc0.xp.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc0.xp.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 0 xmfp:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc0.xp.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc0.xp.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 0 xmfn:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc1.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc1.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "code 32 xm1p:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc1.xp.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc1.xp.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "code 32 xm1n:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc1.xp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc1.xp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 32 xm2p:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc1.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc1.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 32 xm2n:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc1.xp.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc1.xp.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 32 xmfp:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc1.xp.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc1.xp.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 32 xmfn:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc2.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc2.xp.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "code 63 xm1p:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc2.xp.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc2.xp.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "code 63 xm1n:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc2.xp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc2.xp.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 63 xm2p:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc2.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc2.xp.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 63 xm2n:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc2.xp.xmfp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc2.xp.xmfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 63 xmfp:"
echo "vds_margin_mv = $&m"

let m = 1000*(abs(@m.xc2.xp.xmfn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc2.xp.xmfn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "code 63 xmfn:"
echo "vds_margin_mv = $&m"

.endc
.end
