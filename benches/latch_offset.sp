latch_offset: input at which the latch alone trips, bisected on single decisions with the inputs of latch_delay
.include ../cells/latch.spice

.param vcm=0.95
.param vdiff=0

vdd vdd 0 {vdd}

* reset for 1 ns, then one decision
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.5n 10n)
rclk clk_src clk 100

evinp inp_src 0 vol='vcm + vdiff/2'
evinn inn_src 0 vol='vcm - vdiff/2'
rinp inp_src inp 2k
rinn inn_src inn 2k

xdut inp inn clk sb rb vdd 0 latch

.control
set num_threads=1
save v(xdut.out_s) v(xdut.out_r)
let lo = -0.064
let hi = 0.064
let mid = 0
let last = 0
let k = 0

* a positive input pulls out_s low first. the regenerating nodes are read rather than sb and rb, because
* an input within a few uV of the trip point leaves the buffers undecided 1.5 ns after the clock edge.
while k lt 12
  let mid = (lo + hi)/2
  alterparam vdiff = $&mid
  reset
  tran 5p 2.5n
  let last = length(time) - 1
  if v(xdut.out_s)[last] lt v(xdut.out_r)[last]
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset_mv = 500*(lo + hi)
print offset_mv
.endc
.end
