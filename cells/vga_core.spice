* albvga main stage
.subckt vga_core VDD VSS VINP VINN VOUTP VOUTN VBIAS VCMIN IC1 IBN_CORE IBP_CORE
+ V3 S_R D_R VC_R DP DN VCP VCN CMFB_OUT CMFB_IN

* triode input pair
* pfet lvt in its own well, L = 2 um keeps square law; 8 units of W = 6 give
* beta near 1.4 mA/V^2 a side, so gm reaches 200 uS at Vds = 150 mV
XMIP1 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP2 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP3 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP4 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP5 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP6 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP7 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIP8 DP VINP S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN1 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN2 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN3 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN4 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN5 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN6 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN7 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIN8 DN VINN S S sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica triode device
* 2 of the same units, one side scaled by 4
XMIR1 D_R VCMIN S_R S_R sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMIR2 D_R VCMIN S_R S_R sky130_fd_pr__pfet_01v8_lvt W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tails
* W = 12 um, L = 1 um stays saturated with 0.3 V at 13 uA a unit; the main
* tail repeats the replica unit so that S follows S_R
XMTR S_R V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT1 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT2 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT3 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT4 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT5 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT6 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT7 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMT8 S V3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica loop compensation
* 6 pF on V3 and 4.5 pF on VC_R, with the amplifiers' own 7.2 pF, set the replica loops'
* dominant poles; V3 is held to VDD, since the tail gates follow the supply
XCV3A V3 VDD sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
* four units of 27.5 um, since the kit's MIM is at most 30 um a side
XCV3B V3 VDD sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
XCV3C V3 VDD sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
XCV3D V3 VDD sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
XCVCRA VC_R VSS sky130_fd_pr__cap_mim_m3_1 W=23.75 L=23.75
XCVCRB VC_R VSS sky130_fd_pr__cap_mim_m3_1 W=23.75 L=23.75
XCVCRC VC_R VSS sky130_fd_pr__cap_mim_m3_1 W=23.75 L=23.75
XCVCRD VC_R VSS sky130_fd_pr__cap_mim_m3_1 W=23.75 L=23.75

* fold devices
* pfet lvt, body on source; W = 10 um keeps Vsg low so the boost output stays above 0.25 V
XMFR1 RREM VC_R D_R D_R sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two replica units for a quarter of one side's current, the main units' density
XMFR2 RREM VC_R D_R D_R sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP1 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP2 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP3 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP4 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP5 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP6 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP7 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFP8 FP VCP DP DP sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN1 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN2 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN3 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN4 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN5 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN6 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN7 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN8 FN VCN DN DN sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* triode current removal
XMRR1 RREM RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet lvt at W = 16 um, L = 12 um holds RREM low enough for the replica fold device to stay
* saturated at ff_hot; widening at a fixed L keeps the copies' flicker current as it was. The
* reference is the replica fold current, so the copy shares its length and drain errors
XMRR2 RREM RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP1 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP2 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP3 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP4 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP5 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP6 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP7 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRP8 FP RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN1 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN2 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN3 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN4 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN5 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN6 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN7 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMRN8 FN RREM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=12 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fixed I_M into the fold drains
XMMB IBP_CORE IBP_CORE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* W/L = 4 at L = 8 um: one unit copies the 10 uA of IBP_CORE, and its error reaches
* the output through A13 ro
XMMP FP IBP_CORE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMMN FN IBP_CORE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* signal diodes and MO2
XMDP1 FP FP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet lvt at W = 8 um, L = 8 um puts FP 0.17 to 0.19 V under a regular W = 4 um diode, which
* the main fold devices need as Vsd at ff_hot; 4 diode units to 2 output units is A13 = 0.5
XMDP2 FP FP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDP3 FP FP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDP4 FP FP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDN1 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDN2 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDN3 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDN4 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2P1 VOUTP FP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2P2 VOUTP FP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2N1 VOUTN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2N2 VOUTN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MO2 bias supply
XMPMS1 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten IBN_CORE units make 5 uA, the A13 I_M that MO2 sinks, so MO1 carries I_PO alone and never
* less; L = 4 um keeps the copies in strong inversion, since their mismatch reaches the output times ro
XMPMS2 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS3 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS4 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS5 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS6 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS7 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS8 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS9 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMS10 PMR IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPMR PMR PMR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPMP VOUTP PMR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPMN VOUTN PMR VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output current sources, I_PO
XMCD1 IC1 IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet lvt, W = 4 um, L = 8 um, in strong inversion at the top of the range: a long copy
* holds its ratio at every corner and adds little offset; 4 diode units against 16 a side
XMCD2 IC1 IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD3 IC1 IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD4 IC1 IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP1 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP2 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP3 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP4 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP5 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP6 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP7 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP8 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP9 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP10 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP11 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP12 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP13 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP14 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP15 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPOP16 VOUTP IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON1 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON2 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON3 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON4 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON5 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON6 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON7 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON8 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON9 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON10 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON11 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON12 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON13 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON14 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON15 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPON16 VOUTN IC1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sinks
XMO1P1 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the common-mode amplifier drives all of MO1; at L = 0.15 um the nfet's Early voltage stays near 1.1 V
* from 0.25 to 10 uA a unit, so MO1 sets ro and ro follows 1 / I_PO; the width is for matching
XMO1P2 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P3 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P4 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P5 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P6 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P7 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P8 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P9 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P10 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P11 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P12 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P13 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P14 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P15 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P16 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P17 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P18 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P19 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P20 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P21 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P22 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P23 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P24 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P25 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P26 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P27 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P28 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P29 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P30 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P31 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P32 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P33 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P34 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P35 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P36 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P37 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P38 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P39 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1P40 VOUTP CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N1 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N2 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N3 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N4 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N5 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N6 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N7 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N8 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N9 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N10 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N11 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N12 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N13 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N14 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N15 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N16 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N17 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N18 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N19 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N20 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N21 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N22 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N23 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N24 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N25 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N26 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N27 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N28 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N29 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N30 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N31 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N32 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N33 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N34 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N35 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N36 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N37 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N38 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N39 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1N40 VOUTN CMFB_IN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBN_CORE diode
XMNB1 IBN_CORE IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 units of 0.5 uA, L = 4 um for matching
XMNB2 IBN_CORE IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 IBN_CORE IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB4 IBN_CORE IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB5 IBN_CORE IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode DDA
XMA1 XA VOUTP SA1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt NMOS pairs, each source on its own 0.5 uA sink and each pair degenerated by one res_high_po
* between its sources, which drops no voltage at balance and keeps the sinks saturated at ss_cold
XMA2 XB VBIAS SA2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 XA VOUTN SB1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 XB VBIAS SB2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA1 SA1 RA1 VSS sky130_fd_pr__res_high_po W=0.35 L=25
* about 520 kOhm at tt in twenty 25 um units in series: the pairs stay linear over +-0.3 V
XRA2 RA2 RA1 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA4 RA4 RA3 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA5 RA4 RA5 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA6 RA6 RA5 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA7 RA6 RA7 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA8 RA8 RA7 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA9 RA8 RA9 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA10 RA10 RA9 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA11 RA10 RA11 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA12 RA12 RA11 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA13 RA12 RA13 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA14 RA14 RA13 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA15 RA14 RA15 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA16 RA16 RA15 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA17 RA16 RA17 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA18 RA18 RA17 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA19 RA18 RA19 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRA20 SA2 RA19 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB1 SB1 RB1 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB2 RB2 RB1 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB4 RB4 RB3 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB6 RB6 RB5 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB8 RB8 RB7 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB10 RB10 RB9 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB12 RB12 RB11 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB14 RB14 RB13 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB16 RB16 RB15 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB18 RB18 RB17 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XRB20 SB2 RB19 VSS sky130_fd_pr__res_high_po W=0.35 L=25
XMTA1 SA1 IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA2 SA2 IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB1 SB1 IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB2 SB2 IBN_CORE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DDA loads and output
XMLA1 XA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt PMOS, W = 1 um, L = 8 um, in strong inversion: the mismatch of the one-unit
* output copies is the amplifier's largest offset; the 1:4 copies set the loop's crossover at 0.4 to 0.7 MHz
XMLA2 XA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA3 XA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA4 XA XA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB1 XB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB2 XB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB3 XB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB4 XB XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLAO1 CMFB_OUT XA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLBO1 XC XB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC XC XC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO CMFB_OUT XC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode loop compensation
XCCA CMFB_OUT VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
* about 6 pF to VSS in four units, the loop's dominant pole; the output node is the second,
* near 1.5 MHz at maximum gain
XCCB CMFB_OUT VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
XCCC CMFB_OUT VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5
XCCD CMFB_OUT VSS sky130_fd_pr__cap_mim_m3_1 W=27.5 L=27.5

.ends vga_core
