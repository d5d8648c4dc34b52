* albvga pseudo-exponential V-to-I generator
.subckt vga_vtoi VDD VSS VBIAS VCTRL IBN_VTOI IBP_VTOI IC1 IC2 IC2_COPY SVN_OUT SVN_IN SVP_OUT SVP_IN

* bias trees, 18 units each so one unit carries I0 = 5 uA / 18
XMBN1 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 8 um for copy accuracy at 0.28 uA a unit
XMBN2 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN3 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN4 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN5 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN6 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN7 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN8 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN9 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN10 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN11 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN12 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN13 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN14 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN15 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN16 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN17 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN18 IBN_VTOI IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, L = 8 um for copy accuracy; the diode sits near 0.6 V below VDD
XMBP2 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP3 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP4 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP5 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP6 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP7 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP8 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP9 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP10 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP11 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP12 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP13 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP14 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP15 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP16 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP17 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP18 IBP_VTOI IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate dividers for the NMOS pair
XRNR1 VBIAS rnr_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* 1 MOhm to VBIAS keeps its load near 0.3 uA a divider
XRNR2 rnr_1 rnr_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNR3 rnr_2 rnr_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNR4 rnr_3 gnr VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRV1 VDD rnrv_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* same unit, so the ratio holds over resistor corners
XRNRV2 rnrv_1 rnrv_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRV3 rnrv_2 rnrv_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRV4 rnrv_3 rnrv_4 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRV5 rnrv_4 rnrv_5 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRV6 rnrv_5 rnrv_6 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRV7 rnrv_6 gnr VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNRG1 gnr rnrg_1 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
* same unit
XRNRG2 rnrg_1 rnrg_2 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNRG3 rnrg_2 rnrg_3 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNRG4 rnrg_3 rnrg_4 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNRG5 rnrg_4 rnrg_5 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNRG6 rnrg_5 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNC1 VCTRL rnc_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* copy of the reference divider
XRNC2 rnc_1 rnc_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNC3 rnc_2 rnc_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNC4 rnc_3 gnc VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCV1 VDD rncv_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* same unit
XRNCV2 rncv_1 rncv_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCV3 rncv_2 rncv_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCV4 rncv_3 rncv_4 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCV5 rncv_4 rncv_5 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCV6 rncv_5 rncv_6 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCV7 rncv_6 gnc VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRNCG1 gnc rncg_1 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
* same unit
XRNCG2 rncg_1 rncg_2 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNCG3 rncg_2 rncg_3 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNCG4 rncg_3 rncg_4 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNCG5 rncg_4 rncg_5 VSS sky130_fd_pr__res_high_po W=0.35 L=1750
XRNCG6 rncg_5 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=1750

* gate dividers for the PMOS pair
XRPR1 VBIAS rpr_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* same unit and ratio as the NMOS dividers, so m is equal on both sides
XRPR2 rpr_1 rpr_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPR3 rpr_2 rpr_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPR4 rpr_3 gpr VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPRG1 gpr rprg_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* same unit
XRPRG2 rprg_1 rprg_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPRG3 rprg_2 rprg_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPRG4 rprg_3 rprg_4 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPRG5 rprg_4 rprg_5 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPRG6 rprg_5 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPC1 VCTRL rpc_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* copy of the reference divider
XRPC2 rpc_1 rpc_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPC3 rpc_2 rpc_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPC4 rpc_3 gpc VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPCG1 gpc rpcg_1 VSS sky130_fd_pr__res_high_po W=0.35 L=250
* same unit
XRPCG2 rpcg_1 rpcg_2 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPCG3 rpcg_2 rpcg_3 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPCG4 rpcg_3 rpcg_4 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPCG5 rpcg_4 rpcg_5 VSS sky130_fd_pr__res_high_po W=0.35 L=250
XRPCG6 rpcg_5 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=250

* NMOS square-law pair
XMNR drn gnr sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* L = 12 um keeps square law; W/L = 0.046 sets Vov0 near 0.24 V at I0, for y near 0.66 at 85 C
XMNC1 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* eight reference units
XMNC2 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNC3 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNC4 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNC5 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNC6 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNC7 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNC8 dcn gnc sn VSS sky130_fd_pr__nfet_01v8_lvt W=0.55 L=12 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMNT sn SVN_IN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W/L = 2.5 keeps Vdsat near 0.2 V at the 9 uA maximum

* PMOS drain diodes of the NMOS pair
XMDN0 d0n d0n VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, W/L = 1, so the reference drains stay high at ss_cold; small gate load keeps the servo pole high
XMBN0 d0n IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I0 unit
XMDNR drn drn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to MDN0
XMDNC1 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* eight units carry 8 I0 (1 + y)^2; L = 8 um so the copies into nsum track
XMDNC2 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNC3 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNC4 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNC5 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNC6 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNC7 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDNC8 dcn dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS servo, current-mirror OTA
XMONT1 otan_t IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail of four I0 units
XMONT2 otan_t IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONT3 otan_t IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONT4 otan_t IBN_VTOI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON1 otan_1 d0n otan_t VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair keeps the tail in saturation at 1.0 V input, ss_cold
XMON2 otan_2 drn otan_t VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to MON1
XMONP1 otan_1 otan_1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 4 um for output resistance
XMONP2 otan_2 otan_2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to MONP1
XMONP3 otan_m otan_1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of MONP1
XMONP4 SVN_OUT otan_2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of MONP2
XMONN1 otan_m otan_m VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low Vdsat so SVN reaches 0.15 V
XMONN2 SVN_OUT otan_m VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of MONN1
XCCN SVN_OUT VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* dominant pole of the NMOS servo

* PMOS square-law pair in its own well
XMPR drp gpr sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
* W/L = 0.175 with m = 0.6 puts y_p near y_n (0.68 against 0.75 at tt); y is set for the hot corners, and lower
* W/L costs tail headroom at ss_cold
XMPC1 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
* eight reference units
XMPC2 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC3 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC4 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC5 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC6 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC7 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC8 dcp gpc sp sp sky130_fd_pr__pfet_01v8_lvt W=2.1 L=12 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPT sp SVP_IN VDD VDD sky130_fd_pr__pfet_01v8 W=30 L=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
* regular Vth keeps SVP below VDD - 0.3 V at ff_hot; W/L = 15 for 0.15 V Vdsat at 9 uA

* NMOS drain diodes of the PMOS pair
XMDP0 d0p d0p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt, W/L = 2 keeps the reference drains low; small gate load keeps the servo pole high
XMBP0 d0p IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* I0 unit
XMDPR drp drp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to MDP0
XMDPC1 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* eight units carry 8 I0 (1 - y)^2; lvt, L = 8 um so the IC1 copies track
XMDPC2 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDPC3 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDPC4 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDPC5 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDPC6 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDPC7 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMDPC8 dcp dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS servo, current-mirror OTA
XMOPT1 otap_t IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail of four I0 units
XMOPT2 otap_t IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPT3 otap_t IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPT4 otap_t IBP_VTOI VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOP1 otap_1 d0p otap_t otap_t sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt pair in its own well for headroom at 1.62 V
XMOP2 otap_2 drp otap_t otap_t sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to MOP1
XMOPN1 otap_1 otap_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt loads leave the input pair drain room at ff_hot
XMOPN2 otap_2 otap_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to MOPN1
XMOPN3 otap_m otap_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of MOPN1
XMOPN4 SVP_OUT otap_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of MOPN2
XMOPP1 otap_m otap_m VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt so SVP reaches VDD - 0.15 V
XMOPP2 SVP_OUT otap_m VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of MOPP1
XCCP SVP_OUT VDD sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* dominant pole of the PMOS servo

* I_C2 = 2 (2 I0 + I_N)
XMSR nsum d0n VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias copy of I0, kept off the servo node
XMSR2 nsum d0n VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second copy: a floor term of 0.25 instead of 0.125 halves the I_C2 ratio, which keeps the triode Vds up at minimum gain
XMSC1 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copies of the control drain diodes
XMSC2 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSC3 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSC4 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSC5 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSC6 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSC7 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSC8 nsum dcn VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSD1 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* nine units take 2 I0 + I_N; L = 8 um for copy accuracy, W/L = 1.5 for low Vdsat at the IC2 copies
XMSD2 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD3 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD4 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD5 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD6 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD7 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD8 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSD9 nsum nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO1 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* eighteen units give gain 2
XMSO2 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO3 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO4 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO5 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO6 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO7 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO8 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO9 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO10 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO11 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO12 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO13 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO14 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO15 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO16 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO17 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSO18 IC2 nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP1 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* nine units give I_C2 / 2 for the S_REF supply; IC2 itself sinks R1's current directly
XMSP2 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP3 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP4 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP5 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP6 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP7 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP8 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMSP9 IC2_COPY nsum VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* I_C1 = 2 (1.2 I0 + I_P)
XMOR1 IC1 d0p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.8 L=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
* 0.8 of an I0 unit each, so the floor term is 0.15 against 0.25 on the I_C2 side; the lower floor offsets the end compression of the real devices
XMOR2 IC1 d0p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.8 L=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMOR3 IC1 d0p VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4.8 L=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMOC1 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* two copies of each control diode
XMOC2 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC3 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC4 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC5 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC6 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC7 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC8 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC9 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC10 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC11 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC12 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC13 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC14 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC15 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMOC16 IC1 dcp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads
cw_gnr gnr VSS 5f
cw_gnc gnc VSS 5f
cw_gpr gpr VSS 5f
cw_gpc gpc VSS 5f
cw_sn sn VSS 10f
cw_sp sp VSS 10f
cw_drn drn VSS 5f
cw_dcn dcn VSS 10f
cw_d0n d0n VSS 2f
cw_drp drp VSS 5f
cw_dcp dcp VSS 10f
cw_d0p d0p VSS 2f
cw_nsum nsum VSS 10f
cw_otan_t otan_t VSS 2f
cw_otan_1 otan_1 VSS 2f
cw_otan_2 otan_2 VSS 2f
cw_otan_m otan_m VSS 2f
cw_otap_t otap_t VSS 2f
cw_otap_1 otap_1 VSS 2f
cw_otap_2 otap_2 VSS 2f
cw_otap_m otap_m VSS 2f
cw_rnr_1 rnr_1 VSS 2f
cw_rnr_2 rnr_2 VSS 2f
cw_rnr_3 rnr_3 VSS 2f
cw_rnrv_1 rnrv_1 VSS 2f
cw_rnrv_2 rnrv_2 VSS 2f
cw_rnrv_3 rnrv_3 VSS 2f
cw_rnrv_4 rnrv_4 VSS 2f
cw_rnrv_5 rnrv_5 VSS 2f
cw_rnrv_6 rnrv_6 VSS 2f
cw_rnrg_1 rnrg_1 VSS 2f
cw_rnrg_2 rnrg_2 VSS 2f
cw_rnrg_3 rnrg_3 VSS 2f
cw_rnrg_4 rnrg_4 VSS 2f
cw_rnrg_5 rnrg_5 VSS 2f
cw_rnc_1 rnc_1 VSS 2f
cw_rnc_2 rnc_2 VSS 2f
cw_rnc_3 rnc_3 VSS 2f
cw_rncv_1 rncv_1 VSS 2f
cw_rncv_2 rncv_2 VSS 2f
cw_rncv_3 rncv_3 VSS 2f
cw_rncv_4 rncv_4 VSS 2f
cw_rncv_5 rncv_5 VSS 2f
cw_rncv_6 rncv_6 VSS 2f
cw_rncg_1 rncg_1 VSS 2f
cw_rncg_2 rncg_2 VSS 2f
cw_rncg_3 rncg_3 VSS 2f
cw_rncg_4 rncg_4 VSS 2f
cw_rncg_5 rncg_5 VSS 2f
cw_rpr_1 rpr_1 VSS 2f
cw_rpr_2 rpr_2 VSS 2f
cw_rpr_3 rpr_3 VSS 2f
cw_rprg_1 rprg_1 VSS 2f
cw_rprg_2 rprg_2 VSS 2f
cw_rprg_3 rprg_3 VSS 2f
cw_rprg_4 rprg_4 VSS 2f
cw_rprg_5 rprg_5 VSS 2f
cw_rpc_1 rpc_1 VSS 2f
cw_rpc_2 rpc_2 VSS 2f
cw_rpc_3 rpc_3 VSS 2f
cw_rpcg_1 rpcg_1 VSS 2f
cw_rpcg_2 rpcg_2 VSS 2f
cw_rpcg_3 rpcg_3 VSS 2f
cw_rpcg_4 rpcg_4 VSS 2f
cw_rpcg_5 rpcg_5 VSS 2f
.ends vga_vtoi
