noise: input-referred noise estimate from three .noise runs
.include ../cells/comparator.spice
.include preamp_load.inc

* ngspice has no periodic noise analysis, so each part is a .noise estimate at its own operating point
.param vcm=0.5
vdd vdd 0 {vdd}

* sampled part: track_hold in track mode driven from 250 ohm, loaded by the preamp at code 32
vsp sp_src 0 dc {vcm} ac 1
vsn sn_src 0 dc {vcm}
rsp sp_src s_inp 250
rsn sn_src s_inn 250
vsc s_vcm 0 {vcm}
vhi hi 0 {vdd}
xth1 s_inp s_inn s_vcm s_vcm vdd 0 0 s_hp s_hn vdd 0 track_hold
xs1 s_hp s_hn s_outp s_outn s_outp s_outn hi 0 0 0 0 0 vdd 0 loaded_preamp

* preamp part at codes 0, 32 and 63, inputs held by the sources
vpp0 pp0 0 dc {vcm} ac 0.5
vpn0 pn0 0 dc {vcm} ac 0.5 180
xp0 pp0 pn0 op0 on0 op0 on0 0 0 0 0 0 0 vdd 0 loaded_preamp
vpp1 pp1 0 dc {vcm} ac 0.5
vpn1 pn1 0 dc {vcm} ac 0.5 180
xp1 pp1 pn1 op1 on1 op1 on1 hi 0 0 0 0 0 vdd 0 loaded_preamp
vpp2 pp2 0 dc {vcm} ac 0.5
vpn2 pn2 0 dc {vcm} ac 0.5 180
xp2 pp2 pn2 op2 on2 op2 on2 hi hi hi hi hi hi vdd 0 loaded_preamp

* latch part: clocked on, inputs at the preamp output common mode, integrating nodes pinned at vdd
.param vlcm=0.7
vlid l_id 0 dc 0 ac 1
elinp l_inp 0 vol='vlcm + v(l_id)/2'
elinn l_inn 0 vol='vlcm - v(l_id)/2'
xlatch3 l_inp l_inn vdd l_sb l_rb vdd 0 latch
vpins vdd xlatch3.out_s 0
vpinr vdd xlatch3.out_r 0
hsense l_is 0 ccvs vpins 1k
hrsense l_ir 0 ccvs vpinr 1k
bdiff l_o 0 v = v(l_is) - v(l_ir)

* integration time: clocked latch from reset until its integrating nodes fall by |vtp|
vtclk t_clk 0 pulse(0 {vdd} 0.5n 50p 50p 2n 5n)
etinp t_inp 0 vol='vlcm + 0.00025'
etinn t_inn 0 vol='vlcm - 0.00025'
xlatch4 t_inp t_inn t_clk t_sb t_rb vdd 0 latch
xsr4 t_sb t_rb t_q t_qb vdd 0 sr_latch
ctq t_q 0 20f
ctqb t_qb 0 20f

* |vtp| of the latch pmos, constant-current threshold at 0.1 uA per square
xvtp vtp_node vtp_node vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ivtp vtp_node 0 1.33u

.control
set num_threads=1
let sampled_mv = 0
let preamp_mv = 0
let latch_mv = 0
let gain = 0
let total_mv = 0
let worst_code = 0
let vcm_latch = 0
let vtp = 0
let tclk = 0
let tend = 0
let tint_ps = 0
let density = 0
let codes = vector(3)
let gains = vector(3)
let preamps = vector(3)
let codes[1] = 32
let codes[2] = 63

* operating point: latch input common mode and pmos threshold
op
let vcm_latch = (v(op1) + v(on1))/2
let vtp = v(vdd) - v(vtp_node)
alterparam vlcm = $&vcm_latch
reset

* held-node noise over all frequencies, kT/C of both sides (ngspice totals are rms volts)
noise v(s_hp,s_hn) vsp dec 20 1k 1e12
let sampled_mv = 1000*onoise_total

* preamp output noise to 100 GHz over its low-frequency gain, each code
ac dec 10 1e6 1e6
let gains[0] = abs(v(op0) - v(on0))
let gains[1] = abs(v(op1) - v(on1))
let gains[2] = abs(v(op2) - v(on2))
noise v(op0,on0) vpp0 dec 20 1k 100e9
let preamps[0] = 1000*onoise_total/gains[0]
noise v(op1,on1) vpp1 dec 20 1k 100e9
let preamps[1] = 1000*onoise_total/gains[1]
noise v(op2,on2) vpp2 dec 20 1k 100e9
let preamps[2] = 1000*onoise_total/gains[2]

* latch noise density over the equivalent bandwidth of its integration time
tran 2p 1.5n
let cmo = (v(xlatch4.out_s) + v(xlatch4.out_r))/2
let vhalf = v(vdd)[0]/2
let vend = v(vdd)[0] - vtp
meas tran tclk when v(t_clk)=$&vhalf rise=1
* at ss and -40 C the pair regenerates before the common mode falls by |vtp|, so the lower node is timed there
let lower = cmo - abs(v(xlatch4.out_s) - v(xlatch4.out_r))/2
if vecmin(cmo) lt vend
  meas tran tend when cmo=$&vend fall=1
else
  meas tran tend when lower=$&vend fall=1
end
let tint_ps = (tend - tclk)*1e12
noise v(l_o) vlid lin 1 1e9 1e9
let density = inoise_spectrum

* worst code
let k = 0
while k lt 3
  let latch_k = 1000*density*sqrt(1/(2*tint_ps*1e-12))/gains[k]
  let total_k = sqrt(sampled_mv^2 + preamps[k]^2 + latch_k^2)
  if total_k gt total_mv
    let total_mv = total_k
    let preamp_mv = preamps[k]
    let latch_mv = latch_k
    let gain = gains[k]
    let worst_code = codes[k]
  end
  let k = k + 1
end
print vcm_latch vtp tint_ps
print gains preamps
print worst_code gain
print sampled_mv preamp_mv latch_mv total_mv
.endc
.end
