albvga bias start-up from its zero-current state
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

* hold the self-set loops off with the supply up, then release them at 20 us
* Each hold is a conductance of HOLD siemens from the loop's control node to VDD: the servo output
* and the reference amplifier's output sit at VDD, the state those loops keep when their own
* devices carry nothing. A smooth conductance rather than a switch keeps Newton's method on the
* operating points. The transient starts from the held operating point (HOLD at its DC value of 1).
VHOLD hold 0 dc 1 pwl(0 1 20u 1 20.1u 0)
BSERVO xdut.servo vdd i = v(hold) * (v(xdut.servo) - v(vdd))
BREFERENCE xdut.xbias.bgg vdd i = v(hold) * (v(xdut.xbias.bgg) - v(vdd))

.control
set appendwrite

* settled operating point of the free circuit
alter vhold dc = 0
op
let tracker = @m.xdut.xbias.xmlt.msky130_fd_pr__pfet_01v8_lvt[id]
let reference = @m.xdut.xbias.xmbo1.msky130_fd_pr__pfet_01v8_lvt[id]
let s_ref = v(xdut.s_ref)
write startup_op.raw tracker reference s_ref

* hold, release and settle
alter vhold dc = 1
save v(hold) v(xdut.s_ref) @m.xdut.xbias.xmlt.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xbias.xmbo1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 100u
let tracker = @m.xdut.xbias.xmlt.msky130_fd_pr__pfet_01v8_lvt[id]
let reference = @m.xdut.xbias.xmbo1.msky130_fd_pr__pfet_01v8_lvt[id]
let s_ref = v(xdut.s_ref)
let held = v(hold)
write startup.raw held tracker reference s_ref
.endc
.end
