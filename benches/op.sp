albvga operating points at three control levels
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice
.include benches/fixture.spice

* sense copies of core devices, each held at its original's terminal voltages
* The drawn core's extraction renumbers its devices, so the device table reads these copies,
* which carry no current of the circuit.
ESP_S sp_s 0 xdut.xcore.s 0 1
ESP_G sp_g 0 vinp 0 1
ESP_D sp_d 0 xdut.dp 0 1
XSENSEP sp_d sp_g sp_s sp_s sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
ESN_G sn_g 0 vinn 0 1
ESN_D sn_d 0 xdut.dn 0 1
XSENSEN sn_d sn_g sp_s sp_s sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
ESM_G sm_g 0 xdut.ibp_core 0 1
ESMP_D smp_d 0 xdut.xcore.fp 0 1
ESMN_D smn_d 0 xdut.xcore.fn 0 1
XSENSEMP smp_d sm_g vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSENSEMN smn_d sm_g vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* sense copies of one unit of each fold device: XMFP, XMFN and the replica's XMFR
ESFP_D sfp_d 0 xdut.xcore.fp 0 1
ESFP_G sfp_g 0 xdut.vcp 0 1
ESFP_S sfp_s 0 xdut.dp 0 1
XSENSEFP sfp_d sfp_g sfp_s sfp_s sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ESFN_D sfn_d 0 xdut.xcore.fn 0 1
ESFN_G sfn_g 0 xdut.vcn 0 1
ESFN_S sfn_s 0 xdut.dn 0 1
XSENSEFN sfn_d sfn_g sfn_s sfn_s sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ESFR_D sfr_d 0 xdut.xcore.rrem 0 1
ESFR_G sfr_g 0 xdut.vc_r 0 1
ESFR_S sfr_s 0 xdut.d_r 0 1
XSENSEFR sfr_d sfr_g sfr_s sfr_s sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set appendwrite

* A failed operating point falls back to a transient from zero; 150 us lets the replica loops settle.
optran 1 1 1 100n 150u 0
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
  setplot previous
  write op_ac_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
  let index = index + 1
end
.endc
.end
