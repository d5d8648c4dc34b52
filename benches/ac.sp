albvga gain law at 100 kHz
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
* ngspice falls back to a transient from zero where an operating point fails. Run it for 150 us
* so that the replica loops settle.
optran 1 1 1 100n 150u 0
let points = 15
let step = 0.7 / (points - 1)
let index = 0

* sweep VCTRL over VBIAS +- 350 mV
while index < points
  let level = -0.35 + index * step
  alter vctrl dc = level
  ac lin 1 100k 100k
  let vctrl_dc = level
  write ac.raw vctrl_dc v(voutp) v(voutn) v(inp_s) v(inn_s)

  * keep the replica and boost nodes of this operating point
  setplot previous
  write ac_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
  let index = index + 1
end
.endc
.end
