trim_dac_steps: differential output current at every code, outputs held at the preamplifier summing-node bias
vdd vdd 0 {vdd}

* unit gate from one unit finger at I_u, cascode gate held
iunit vdd ugate 0.55u
xunit ugate ugate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcasc vcasc 0 1.0

* outputs held at 0.6 V, current monitors
vhold hold 0 0.6
vmp outp hold 0
vmn outn hold 0

* code pins
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven trim_en 0 0

xdut trim5 trim4 trim3 trim2 trim1 trim0 trim_en outp outn ugate vcasc vdd 0 trim_dac

.control
set num_threads=1
let supply = @vdd[dc]
let idiff = vector(64)
let level = 0
let code = 0

* idiff rises with the code, since a set bit steers its unit to outn
while code lt 64
  let level = supply*(floor(code/32) - 2*floor(code/64))
  alter vt5 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vt4 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vt3 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = supply*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  op
  let idiff[code] = i(vmn) - i(vmp)
  let code = code + 1
end

* half unit at the top code
alter ven dc = $&supply
op
let idiff_en = i(vmn) - i(vmp)

let mean_step = (idiff[63] - idiff[0])/63
let step_error_lsb = 0
let code = 0
while code lt 63
  let error = abs(idiff[code + 1] - idiff[code] - mean_step)/mean_step
  if error gt step_error_lsb
    let step_error_lsb = error
  end
  let code = code + 1
end
let unit_na = 1e9*mean_step/2
let half_unit_ratio = (idiff[63] - idiff_en)/mean_step
let code0_na = 1e9*idiff[0]
print step_error_lsb unit_na half_unit_ratio code0_na
.endc
.end
