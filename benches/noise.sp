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
xbias1 s_ibias s_vtail s_vload s_vdac s_vsink s_vcg vdd 0 bias
vsc s_vcm 0 {vcm}
xth1 s_inp s_inn s_vcm s_vcm vdd 0 0 s_hp s_hn vdd 0 track_hold
xpre1 s_hp s_hn s_outp s_outn s_vtail s_vload s_vsink s_vcg vdd 0 preamp
xdac1 vdd 0 0 0 0 0 0 s_outp s_outn s_vdac vdd 0 trim_dac
xlatch1 s_outp s_outn 0 s_sb s_rb vdd 0 latch

* preamp part: inputs held by the sources, loaded by trim_dac and the latch in reset
vpp pp_src 0 dc {vcm} ac 0.5
vpn pn_src 0 dc {vcm} ac 0.5 180
ib2 vdd p_ibias 10u
xbias2 p_ibias p_vtail p_vload p_vdac p_vsink p_vcg vdd 0 bias
xpre2 pp_src pn_src p_outp p_outn p_vtail p_vload p_vsink p_vcg vdd 0 preamp
xdac2 vdd 0 0 0 0 0 0 p_outp p_outn p_vdac vdd 0 trim_dac
xlatch2 p_outp p_outn 0 p_sb p_rb vdd 0 latch

.control
set num_threads=1
let sampled_mv = 0
let preamp_mv = 0
let latch_mv = 0
let gain = 0
let total_mv = 0

* held-node noise over all frequencies, kT/C of both sides (ngspice totals are rms volts)
noise v(s_hp,s_hn) vsp dec 20 1k 1e12
let sampled_mv = 1000*onoise_total

* preamp output noise to 100 GHz over its low-frequency gain
ac dec 10 1e6 1e6
let gain = abs(v(p_outp) - v(p_outn))
noise v(p_outp,p_outn) vpp dec 20 1k 100e9
let preamp_mv = 1000*onoise_total/gain

let total_mv = sqrt(sampled_mv^2 + preamp_mv^2 + latch_mv^2)
print sampled_mv preamp_mv gain
.endc
.end
