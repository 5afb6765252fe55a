preamp_margins: saturation margins of the preamp's devices and the trim dac's sinks in the loaded preamp, codes 0, 32 and 63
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

  * preamp, by model
  foreach device xm1p xm1n
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
  foreach device xm2p xm2n
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
  foreach device xmfp xmfn xmsp xmsn
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
  foreach device xmt xmlp xmln
    let m = 1000*(abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xc{$copy}.xp.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end

  * trim dac sinks and their cascodes
  foreach device xmu0 xmu1 xmu2 xmu3 xmu4 xmu5 xmuhb xmc0 xmc1 xmc2 xmc3 xmc4 xmc5 xmch
    let m = 1000*(abs(@m.xc{$copy}.xd.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xc{$copy}.xd.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "code $&code $device:"
    echo "vds_margin_mv = $&m"
  end
end
.endc
.end
