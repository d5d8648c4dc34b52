albvga operating points at three control levels
.option num_threads=1
.include cells/albvga.spice
.include benches/fixture.spice

.control
set appendwrite
save all @r.xdut.xbias.xr1.rbody[i]

* settle at each level, keep the levels, R1's current and the device table
let index = 0
foreach level -0.35 0 0.35
  alter vctrl dc = $level
  tran 100n 20u
  let i_r1 = @r.xdut.xbias.xr1.rbody[i]
  write op_dc.raw v(vdd) v(vbias) v(voutp) v(voutn) v(xdut.v3) v(xdut.vc_r) v(xdut.vcp) v(xdut.vcn) v(xdut.s_ref) v(xdut.v_t) i_r1
  show m : vds vdsat vgs vth id gm gds > show_$&index

  * small-signal drain movement for the fold transfer
  ac lin 1 100k 100k
  write op_ac.raw v(xdut.dp) v(xdut.dn) v(vinp) v(vinn)
  let index = index + 1
end
.endc
.end
