albvga bias start-up from zero current
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

* servo legs off and the bias nodes empty, so every self-set current starts at zero
.ic v(xdut.servo)={vdd} v(xdut.xbias.sa)=0 v(xdut.xbias.sb)=0 v(xdut.xbias.ntd)=0
+ v(xdut.follower)=0 v(xdut.s_ref)=0

.control
set appendwrite

* settled operating point, which ignores .ic
op
let tracker = @m.xdut.xbias.xmtk.msky130_fd_pr__pfet_01v8_lvt[id]
let s_ref = v(xdut.s_ref)
write startup_op.raw tracker s_ref

* start from the forced zero-current state
save all @m.xdut.xbias.xmtk.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 60u 0 100n uic
let tracker = @m.xdut.xbias.xmtk.msky130_fd_pr__pfet_01v8_lvt[id]
let s_ref = v(xdut.s_ref)
write startup.raw tracker s_ref
.endc
.end
