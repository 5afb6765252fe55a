preamp_margins: saturation margins of M1, M2, Mf, the sinks and the loads in the loaded preamp, codes 0, 32 and 63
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

* one instance a code: xc0 at code 0, xc1 at 32, xc2 at 63
foreach copy 0 1 2
  let code = 32*$copy - floor($copy/2)
  foreach device xm1p xm1n
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
  foreach device xm2p xm2n xmfp xmfn
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
  foreach device xmsp xmsn
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
  foreach device xmlp xmln
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
end
.endc
.end
