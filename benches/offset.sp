albvga offset and common mode of one mismatch sample
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
* ngspice falls back to a transient from zero where an operating point fails. Run it for 150 us
* so that the replica loops settle.
optran 1 1 1 100n 150u 0

* settle at both ends of the control range
alter vctrl dc = -0.35
tran 100n 40u
write offset_dc.raw v(voutp) v(voutn) v(vbias)
alter vctrl dc = 0.35
tran 100n 40u
write offset_dc.raw v(voutp) v(voutn) v(vbias)

* gain at minimum, mid and maximum, with the replica and boost nodes of each operating point
foreach level -0.35 0 0.35
  alter vctrl dc = $level
  ac lin 1 100k 100k
  write offset_ac.raw v(voutp) v(voutn) v(inp_s) v(inn_s)
  setplot previous
  write offset_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
end
.endc
.end
