noise: input-referred noise estimate from three .noise runs
.include ../cells/comparator.spice

* ngspice has no periodic noise analysis, so each part is a .noise estimate at its own operating point
.param vcm=0.5
vdd vdd 0 {vdd}

* sampled part: track_hold in track mode driven from 250 ohm, loaded by the preamp
vsp sp_src 0 dc {vcm} ac 1
vsn sn_src 0 dc {vcm}
rsp sp_src s_inp 250
rsn sn_src s_inn 250
ib1 vdd s_ibias 10u
xbias1 s_ibias s_vtail s_vload s_vdac s_vcg vdd 0 bias
vsc s_vcm 0 {vcm}
xth1 s_inp s_inn s_vcm s_vcm vdd 0 0 s_hp s_hn vdd 0 track_hold
xpre1 s_hp s_hn s_outp s_outn s_outp s_outn s_vtail s_vload s_ibias s_vcg vdd 0 preamp
xdac1 vdd 0 0 0 0 0 0 s_outp s_outn s_vdac vdd 0 trim_dac
xlatch1 s_outp s_outn 0 s_sb s_rb vdd 0 latch

* preamp part: inputs held by the sources, loaded by trim_dac and the latch in reset
vpp pp_src 0 dc {vcm} ac 0.5
vpn pn_src 0 dc {vcm} ac 0.5 180
ib2 vdd p_ibias 10u
xbias2 p_ibias p_vtail p_vload p_vdac p_vcg vdd 0 bias
xpre2 pp_src pn_src p_outp p_outn p_outp p_outn p_vtail p_vload p_ibias p_vcg vdd 0 preamp
xdac2 vdd 0 0 0 0 0 0 p_outp p_outn p_vdac vdd 0 trim_dac
xlatch2 p_outp p_outn 0 p_sb p_rb vdd 0 latch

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
let vcm_latch = 0
let vtp = 0
let tclk = 0
let tend = 0
let tint_ps = 0
let density = 0

* operating point: latch input common mode and pmos threshold
op
let vcm_latch = (v(p_outp) + v(p_outn))/2
let vtp = v(vdd) - v(vtp_node)
alterparam vlcm = $&vcm_latch
reset

* held-node noise over all frequencies, kT/C of both sides (ngspice totals are rms volts)
noise v(s_hp,s_hn) vsp dec 20 1k 1e12
let sampled_mv = 1000*onoise_total

* preamp output noise to 100 GHz over its low-frequency gain
ac dec 10 1e6 1e6
let gain = abs(v(p_outp) - v(p_outn))
noise v(p_outp,p_outn) vpp dec 20 1k 100e9
let preamp_mv = 1000*onoise_total/gain

* latch noise density over the equivalent bandwidth of its integration time
tran 2p 1.5n
let cmo = (v(xlatch4.out_s) + v(xlatch4.out_r))/2
let vhalf = v(vdd)[0]/2
let vend = v(vdd)[0] - vtp
meas tran tclk when v(t_clk)=$&vhalf rise=1
meas tran tend when cmo=$&vend fall=1
let tint_ps = (tend - tclk)*1e12
noise v(l_o) vlid lin 1 1e9 1e9
let density = inoise_spectrum
let latch_mv = 1000*density*sqrt(1/(2*tint_ps*1e-12))/gain

let total_mv = sqrt(sampled_mv^2 + preamp_mv^2 + latch_mv^2)
print vcm_latch vtp tint_ps gain
print sampled_mv preamp_mv latch_mv total_mv
.endc
.end
