albvga loop gains by Tian's method
.option num_threads=1
.option keepopinfo
.include cells/albvga.spice

* top level with every loop opened at its driver's output
.subckt albvga_probed VDD VSS IREF VBIAS VCTRL VINP VINN VOUTP VOUTN
xbias VDD VSS IREF VINP VINN IC2 VCMIN S_REF V_T
+ IBN_VTOI IBP_VTOI IBN_CORE IBP_CORE IBN_SRC IBN_DRN IBN_BSTP IBN_BSTN
+ d_servo l_servo d_follower l_follower vga_bias
xvtoi VDD VSS VBIAS VCTRL IBN_VTOI IBP_VTOI IC1 V_T IC2 d_svn l_svn d_svp l_svp vga_vtoi
xea_source VDD VSS S_R S_REF d_v3 IBN_SRC vga_ea
xea_drain VDD VSS V_T D_R d_vcr IBN_DRN vga_ea
xboost_p VDD VSS V_T DP d_vcp IBN_BSTP TAIL_P TAIL_P vga_boost
xboost_n VDD VSS V_T DN d_vcn IBN_BSTN TAIL_N TAIL_N vga_boost
xcore VDD VSS VINP VINN VOUTP VOUTN VBIAS VCMIN IC1 IBN_CORE IBP_CORE
+ l_v3 S_R D_R l_vcr DP DN l_vcp l_vcn d_cm l_cm vga_core

* series voltage and shunt current probes, all silent until a run opens one
vsvn d_svn l_svn dc 0 ac 0
isvn VSS d_svn dc 0 ac 0
vsvp d_svp l_svp dc 0 ac 0
isvp VSS d_svp dc 0 ac 0
vv3 d_v3 l_v3 dc 0 ac 0
iv3 VSS d_v3 dc 0 ac 0
vvcr d_vcr l_vcr dc 0 ac 0
ivcr VSS d_vcr dc 0 ac 0
vvcp d_vcp l_vcp dc 0 ac 0
ivcp VSS d_vcp dc 0 ac 0
vvcn d_vcn l_vcn dc 0 ac 0
ivcn VSS d_vcn dc 0 ac 0
vcm d_cm l_cm dc 0 ac 0
icm VSS d_cm dc 0 ac 0
vservo d_servo l_servo dc 0 ac 0
iservo VSS d_servo dc 0 ac 0
vfollower d_follower l_follower dc 0 ac 0
ifollower VSS d_follower dc 0 ac 0
.ends albvga_probed

* supply and references
VDD vdd 0 {vdd}
IREF vdd iref 10u
VBIAS vbias 0 {vdd/2}
VCTRL vctrl vbias 0

* quiet mixer stand-in
VCM cm 0 0.35
RSP cm vinp 1k
RSN cm vinn 1k

XDUT vdd 0 iref vbias vctrl vinp vinn voutp voutn albvga_probed
CLP voutp 0 200f
CLN voutn 0 200f

.control
set appendwrite
* A failed operating point falls back to a transient from zero; 150 us lets the replica loops settle.
optran 1 1 1 100n 150u 0
set probes = ( svn svp v3 vcr vcp vcn cm servo follower )
set loops = ( vtoi_n vtoi_p ea_source ea_drain boost boost cmfb bias_servo bias_follower )
set modes = ( cm dm )

* counters live in the constant plot, so every analysis's plot sees them
let index = 1
let position = 1

* open one loop at a time at VCTRL minimum, mid and maximum
foreach level -0.35 0 0.35
  alter vctrl dc = $level
  let index = 1
  foreach probe $probes
    set loop = $loops[$&index]

    * voltage injection
    alter v.xdut.v$probe acmag = 1
    ac dec 20 10 1g
    let probe_driver = v(xdut.d_$probe)
    let probe_load = v(xdut.l_$probe)
    let loop_$loop = 1
    write stability.raw probe_driver probe_load loop_$loop
    setplot previous
    write stability_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
    alter v.xdut.v$probe acmag = 0

    * current injection
    alter i.xdut.i$probe acmag = 1
    ac dec 20 10 1g
    let probe_current = i(v.xdut.v$probe)
    write stability.raw probe_current
    setplot previous
    write stability_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
    alter i.xdut.i$probe acmag = 0

    let index = index + 1
  end

  * both boost loops at once, common mode then differential mode
  let position = 1
  foreach phase 0 180
    set mode = $modes[$&position]

    * voltage injection, VCN in phase or in anti-phase with VCP
    alter v.xdut.vvcp acmag = 1
    alter v.xdut.vvcn acmag = 1
    alter v.xdut.vvcn acphase = $phase
    ac dec 20 10 1g
    let probe_driver = v(xdut.d_vcp)
    let probe_load = v(xdut.l_vcp)
    let loop_boost_$mode = 1
    write stability.raw probe_driver probe_load loop_boost_$mode
    setplot previous
    write stability_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
    alter v.xdut.vvcp acmag = 0
    alter v.xdut.vvcn acmag = 0
    alter v.xdut.vvcn acphase = 0

    * current injection, the same way
    alter i.xdut.ivcp acmag = 1
    alter i.xdut.ivcn acmag = 1
    alter i.xdut.ivcn acphase = $phase
    ac dec 20 10 1g
    let probe_current = i(v.xdut.vvcp)
    write stability.raw probe_current
    setplot previous
    write stability_op.raw v(xdut.s_r) v(xdut.s_ref) v(xdut.d_r) v(xdut.v_t) v(xdut.dp) v(xdut.dn)
    alter i.xdut.ivcp acmag = 0
    alter i.xdut.ivcn acmag = 0
    alter i.xdut.ivcn acphase = 0
    let position = position + 1
  end
end
.endc
.end
