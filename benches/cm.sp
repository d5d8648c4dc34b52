albvga output common mode over the control range and under a tone
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
let points = 9
let index = 0

* step VCTRL, settle, keep the levels
while index < points
  let level = -0.35 + index * 0.7 / (points - 1)
  alter vctrl dc = level
  tran 100n 40u
  write cm.raw v(voutp) v(voutn) v(vbias)
  let index = index + 1
end

* maximum gain, 400 mVpp differential out
alter vctrl dc = 0.35
ac lin 1 100k 100k
let gain = abs((v(voutp) - v(voutn)) / (v(inp_s) - v(inn_s)))
let side = 0.1 / gain
alter @vinp[sin] = [ 0 $&side 100k ]
let side = -side
alter @vinn[sin] = [ 0 $&side 100k ]
tran 10n 100u 0 10n
write cm_tone.raw v(voutp) v(voutn) v(vbias)
.endc
.end
