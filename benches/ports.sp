albvga input and output impedance
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

* differential test current into the outputs, silent until driven
IZP 0 voutp dc 0 ac 0
IZN 0 voutn dc 0 ac 0

.control
set appendwrite
* ngspice falls back to a transient from zero where an operating point fails. Run it for 150 us
* so that the replica loops settle.
optran 1 1 1 100n 150u 0

foreach level -0.35 0 0.35
  alter vctrl dc = $level

  * input: the fixture's differential source through 1 kOhm per side
  alter vinp acmag = 0.5
  alter vinn acmag = -0.5
  alter izp acmag = 0
  alter izn acmag = 0
  ac dec 1 10k 100k
  let vctrl_dc = $level
  write ports_in.raw vctrl_dc v(inp_s) v(inn_s) v(vinp) v(vinn)
  setplot previous
  write ports_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)

  * output: 1 A differential into the outputs with the sources quiet
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter izp acmag = 0.5
  alter izn acmag = -0.5
  ac dec 1 10k 100k
  let vctrl_dc = $level
  write ports_out.raw vctrl_dc v(voutp) v(voutn)
  setplot previous
  write ports_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
end
.endc
.end
