latch_input: capacitance of one latch input at 0.95 V, with clk low and with clk high
.include ../cells/latch.spice

vdd vdd 0 {vdd}
vlow low 0 0

* in reset
vinp0 inp0 0 dc 0.95 ac 1
vinn0 inn0 0 dc 0.95
xreset inp0 inn0 low sb0 rb0 vdd 0 latch

* clocked with the regenerating nodes pinned at vdd, as preamp_load.inc loads the preamp
vinp1 inp1 0 dc 0.95 ac 1
vinn1 inn1 0 dc 0.95
xclocked inp1 inn1 vdd sb1 rb1 vdd 0 latch
vpins vdd xclocked.out_s 0
vpinr vdd xclocked.out_r 0

.control
set num_threads=1
ac lin 1 1g 1g
let cin_low_ff = -1e15*imag(i(vinp0))/(2*pi*1e9)
let cin_high_ff = -1e15*imag(i(vinp1))/(2*pi*1e9)
print cin_low_ff cin_high_ff
.endc
.end
