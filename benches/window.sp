albvga gain law at the edges of the input common-mode window
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
* A failed operating point falls back to a transient from zero; 150 us lets the replica loops settle.
optran 1 1 1 100n 150u 0
let points = 15
let step = 0.7 / (points - 1)

* sweep VCTRL over VBIAS +- 350 mV at each input common mode
foreach common 0.30 0.40
  alter vcm dc = $common
  let index = 0
  while index < points
    let level = -0.35 + index * step
    alter vctrl dc = level
    ac lin 1 100k 100k
    let vcm_dc = $common
    let vctrl_dc = level
    write window.raw vcm_dc vctrl_dc v(voutp) v(voutn) v(inp_s) v(inn_s)
    setplot previous
    write window_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
    let index = index + 1
  end
end
.endc
.end
