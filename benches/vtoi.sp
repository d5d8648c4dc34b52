albvga generator currents over the control range
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
save @m.xdut.xvtoi.xmor1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmor2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmor3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc4.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc5.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc6.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc7.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xvtoi.xmoc8.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc10.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc11.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc12.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc13.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc14.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc15.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xvtoi.xmoc16.msky130_fd_pr__nfet_01v8_lvt[id] @r.xdut.xbias.xr1.rbody[i]
let points = 15
let index = 0

* step VCTRL, settle, keep I_C1 out of the generator and I_C2 through R1
while index < points
  let level = -0.35 + index * 0.7 / (points - 1)
  alter vctrl dc = level
  tran 100n 20u
  let ic1 = @m.xdut.xvtoi.xmor1.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmor2.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmor3.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc1.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc2.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc3.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc4.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc5.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc6.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc7.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc8.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc9.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc10.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc11.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc12.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc13.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc14.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc15.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic1 = ic1 + @m.xdut.xvtoi.xmoc16.msky130_fd_pr__nfet_01v8_lvt[id]
  let ic2 = @r.xdut.xbias.xr1.rbody[i]
  write vtoi.raw ic1 ic2
  let index = index + 1
end
.endc
.end
