* albvga top level

.subckt albvga VDD VSS IREF VBIAS VCTRL VINP VINN VOUTP VOUTN

* references and bias tree
xbias VDD VSS IREF VINP VINN IC2 VCMIN S_REF V_T
+ IBN_VTOI IBP_VTOI IBN_CORE IBP_CORE IBN_SRC IBN_DRN IBN_BSTP IBN_BSTN
+ SERVO SERVO FOLLOWER FOLLOWER vga_bias

* pseudo-exponential generator
xvtoi VDD VSS VBIAS VCTRL IBN_VTOI IBP_VTOI IC1 V_T IC2 SVN SVN SVP SVP vga_vtoi

* replica loops
xea_source VDD VSS S_R S_REF V3 IBN_SRC vga_ea
xea_drain VDD VSS V_T D_R VC_R IBN_DRN vga_ea

* drain boosts
xboost_p VDD VSS V_T DP VCP IBN_BSTP TAIL_P TAIL_P vga_boost
xboost_n VDD VSS V_T DN VCN IBN_BSTN TAIL_N TAIL_N vga_boost

* main stage
xcore VDD VSS VINP VINN VOUTP VOUTN VBIAS VCMIN IC1 IBN_CORE IBP_CORE
+ V3 S_R D_R VC_R DP DN VCP VCN CMFB CMFB vga_core

.ends albvga
