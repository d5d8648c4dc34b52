albvga bandwidth at maximum gain
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

.control
* ngspice falls back to a transient from zero where an operating point fails. Run it for 150 us
* so that the replica loops settle.
optran 1 1 1 100n 150u 0
alter vctrl dc = 0.35
ac dec 20 10k 200meg
write bw.raw v(voutp) v(voutn) v(inp_s) v(inn_s)

* keep the replica and boost nodes of this operating point
setplot previous
write bw_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
.endc
.end
