albvga boost tail loops by Tian's method
.option num_threads=1
.include cells/albvga.spice

* top level with each boost's tail loop opened between its drive and the tail gate
.subckt albvga_tail_probed VDD VSS IREF VBIAS VCTRL VINP VINN VOUTP VOUTN
xbias VDD VSS IREF VINP VINN IC2 VCMIN S_REF V_T
+ IBN_VTOI IBP_VTOI IBN_CORE IBP_CORE IBN_SRC IBN_DRN IBN_BSTP IBN_BSTN
+ SERVO SERVO FOLLOWER FOLLOWER vga_bias
xvtoi VDD VSS VBIAS VCTRL IBN_VTOI IBP_VTOI IC1 V_T IC2 SVN SVN SVP SVP vga_vtoi
xea_source VDD VSS S_R S_REF V3 IBN_SRC vga_ea
xea_drain VDD VSS V_T D_R VC_R IBN_DRN vga_ea
xboost_p VDD VSS V_T DP VCP IBN_BSTP d_tailp l_tailp vga_boost
xboost_n VDD VSS V_T DN VCN IBN_BSTN d_tailn l_tailn vga_boost
xcore VDD VSS VINP VINN VOUTP VOUTN VBIAS VCMIN IC1 IBN_CORE IBP_CORE
+ V3 S_R D_R VC_R DP DN VCP VCN CMFB CMFB vga_core

* series voltage and shunt current probes, silent until a run opens one
vtailp d_tailp l_tailp dc 0 ac 0
itailp VSS d_tailp dc 0 ac 0
vtailn d_tailn l_tailn dc 0 ac 0
itailn VSS d_tailn dc 0 ac 0
.ends albvga_tail_probed

* supply and references
VDD vdd 0 {vdd}
IREF vdd iref 10u
VBIAS vbias 0 {vdd/2}
VCTRL vctrl vbias 0

* quiet mixer stand-in
VCM cm 0 0.35
RSP cm vinp 1k
RSN cm vinn 1k

XDUT vdd 0 iref vbias vctrl vinp vinn voutp voutn albvga_tail_probed
CLP voutp 0 200f
CLN voutn 0 200f

.control
set appendwrite

* open one tail loop at a time at VCTRL minimum, mid and maximum
foreach level -0.35 0 0.35
  alter vctrl dc = $level
  foreach probe tailp tailn
    * voltage injection
    alter v.xdut.v$probe acmag = 1
    ac dec 20 10 1g
    let probe_driver = v(xdut.d_$probe)
    let probe_load = v(xdut.l_$probe)
    let loop_$probe = 1
    write boost_tail.raw probe_driver probe_load loop_$probe
    alter v.xdut.v$probe acmag = 0

    * current injection
    alter i.xdut.i$probe acmag = 1
    ac dec 20 10 1g
    let probe_current = i(v.xdut.v$probe)
    write boost_tail.raw probe_current
    alter i.xdut.i$probe acmag = 0
  end
end
.endc
.end
