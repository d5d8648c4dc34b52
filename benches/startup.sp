albvga bias start-up from its zero-current state
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

* hold the self-set loops off with the supply up, then release them at 20 us
* The switches tie the servo output and the reference amplifier's output to VDD, which is the
* state those loops keep when their own devices carry nothing. The transient's first operating
* point is that held state; op below sees HOLD at its DC value of 0 and gives the free circuit.
VHOLD hold 0 dc 0 pwl(0 1 20u 1 20.1u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
SSERVO vdd xdut.servo hold 0 hold_switch
SREFERENCE vdd xdut.xbias.bgg hold 0 hold_switch

.control
set appendwrite

* settled operating point of the free circuit
op
let tracker = @m.xdut.xbias.xmlt.msky130_fd_pr__pfet_01v8_lvt[id]
let reference = @m.xdut.xbias.xmbo1.msky130_fd_pr__pfet_01v8_lvt[id]
let s_ref = v(xdut.s_ref)
write startup_op.raw tracker reference s_ref

* hold, release and settle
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
