* preamp_loop: loop gain of the active shunt feedback, broken at the Mf gates
* Middlebrook voltage injection: vfbp and vfbn (0 V sources in series with the Mf gates
* inside cells/preamp.spice, electrically wires) get ac 1 V in antiphase (differential mode).
* With v(out) - v(gf) = v_inj, the loop gain is T = -(v(outp) - v(outn)) / (v(gfp) - v(gfn)).
* The gate side is a small capacitance and the output a large one, so the error of voltage
* injection is small. Loaded as in preamp_ac (trim DAC at code 32, latch in reset), inputs
* at 0.5 V through 250 ohm.
* phase_margin_deg = 180 - (phase lag of T from 1 MHz to its unity crossing); if T is
* negative at 1 MHz (positive feedback, e.g. an Mf gate on the wrong output) 180 more is
* subtracted, so such a loop can never print a passing margin. gain_margin_db = -|T| in dB
* where the lag reaches 180 deg (printed only if it does, below 100 GHz). If |T| never
* crosses 1 (a loop opened by a fault), phase_margin_deg prints -999 and fails.
.include ../cells/comparator.spice
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}
iib vdd ib 10u
xb ib vtail vload vdac vsink vcg vdd 0 bias
rsp vcm ip 250
rsn vcm in 250
xp ip in op on vtail vload vsink vcg vdd 0 preamp
xd hi 0 0 0 0 0 0 op on vdac vdd 0 trim_dac
xl op on 0 sb rb vdd 0 latch
.control
set num_threads=1
op
alter @v.xp.vfbp[acmag] = 1
alter @v.xp.vfbn[acmag] = 1
alter @v.xp.vfbn[acphase] = 180
ac dec 50 1e6 1e11
let t = -(v(op) - v(on)) / (v(xp.gfp) - v(xp.gfn))
let tdb = db(t)
let ph = cph(t)*180/pi
let n = length(tdb)
let lag = ph[0] - ph
let neg = 0
if real(t[0]) < 0
  let neg = 1
end
let i = 1
let fc = -1
let pm = -999
while i < n
  if tdb[i] <= 0
    if tdb[i-1] > 0
      if fc < 0
        let x = tdb[i-1]/(tdb[i-1]-tdb[i])
        let lagc = lag[i-1] + x*(lag[i]-lag[i-1])
        let fc = frequency[i-1] + x*(frequency[i]-frequency[i-1])
        let pm = 180 - lagc - 180*neg
      end
    end
  end
  let i = i + 1
end
let i = 1
let f180 = -1
let gm = 0
while i < n
  if lag[i] >= 180
    if lag[i-1] < 180
      if f180 < 0
        let x = (180-lag[i-1])/(lag[i]-lag[i-1])
        let f180 = frequency[i-1] + x*(frequency[i]-frequency[i-1])
        let gm = -(tdb[i-1] + x*(tdb[i]-tdb[i-1]))
      end
    end
  end
  let i = i + 1
end
let t0 = tdb[0]
let fcm = fc/1e6
echo "loop_gain_lf_db = $&t0"
if fc > 0
  echo "unity_mhz = $&fcm"
end
echo "phase_margin_deg = $&pm"
if f180 > 0
  echo "gain_margin_db = $&gm"
end
.endc
.end
