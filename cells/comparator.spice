.include track_hold.spice
.include preamp.spice
.include trim_dac.spice
.include latch.spice
.include sr_latch.spice
.include clock_gen.spice
.include bias.spice

.subckt comparator vinp vinn vcm_p vcm_n clk ibias trim5 trim4 trim3 trim2 trim1 trim0 trim_en q qb vdd vss

xclock clk track track_b latch_clk vdd vss clock_gen
xbias ibias vtail vload vcasc vcg vdd vss bias
xth vinp vinn vcm_p vcm_n track track_b trim_en hp hn vdd vss track_hold
xpre hp hn outp outn outp outn vtail vload ibias vcg vdd vss preamp
xdac trim5 trim4 trim3 trim2 trim1 trim0 trim_en outp outn ibias vcasc vdd vss trim_dac
xlatch outp outn latch_clk sb rb vdd vss latch
xsr sb rb q qb vdd vss sr_latch

* wire loads between blocks
c1 hp vss 2f ; held nodes, short run to the input pair
c2 hn vss 2f
c3 outp vss 4f ; preamp to latch
c4 outn vss 4f
c15 outp vss 4f ; dac to the preamp outputs
c16 outn vss 4f
c5 track vss 6f ; clock generator to the switch gates
c6 track_b vss 6f
c7 latch_clk vss 4f
c8 sb vss 1f
c9 rb vss 1f
c10 vtail vss 2f
c11 vload vss 2f
c14 vcasc vss 2f
c12 ibias vss 4f ; also the dac gate line
c13 vcg vss 2f

.ends comparator
