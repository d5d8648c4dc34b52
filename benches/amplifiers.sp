albvga amplifier offsets in the loop
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite

* A failed operating point falls back to a transient from zero; 150 us lets the replica loops settle.
optran 1 1 1 100n 150u 0

* settle at each control level, keep every held node and its reference
foreach level -0.35 0 0.35
  alter vctrl dc = $level
  tran 100n 20u
  let vctrl_dc = $level
  write amplifiers.raw vctrl_dc v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
end
.endc
.end
