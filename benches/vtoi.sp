albvga generator currents over the control range
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
save @m.xdut.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id] @r.xdut.xbias.xr1.rbody[i]
let points = 15
let index = 0

* step VCTRL, settle, keep I_C1 into its diode and I_C2 through R1
while index < points
  let level = -0.35 + index * 0.7 / (points - 1)
  alter vctrl dc = level
  tran 100n 20u
  let ic1 = @m.xdut.xcore.xmc1.msky130_fd_pr__pfet_01v8_lvt[id]
  let ic2 = @r.xdut.xbias.xr1.rbody[i]
  write vtoi.raw ic1 ic2
  let index = index + 1
end
.endc
.end
