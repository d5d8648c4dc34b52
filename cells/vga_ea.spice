* albvga replica error amplifier
.subckt vga_ea VDD VSS INP INN OUT IBN

* IBN diode and NMOS bias copies, 0.625 uA units
XND1 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four units take the 2.5 uA of IBN; their errors move both branches alike
XND2 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode unit
XND3 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode unit
XND4 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode unit
XNT1 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* seven tail units, 4.4 uA: 2.2 uA a side against 2.5 uA of source leaves 0.31 uA in each
* folded branch, which keeps the mirror's share of the offset small
XNT2 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit
XNT3 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit
XNT4 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit
XNT5 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit
XNT6 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit
XNT7 TAIL IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail unit
XNF1 PB IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units feed the 1.25 uA PMOS reference
XNF2 PB IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feed unit
XNV1 VPC IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units bias the PMOS cascode gate
XNV2 VPC IBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feed unit

* cascode gates
XPC VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow lvt diode, Vov of 0.5 to 0.72 V: X1 and X2 sit 0.42 to 0.58 V below VDD, which keeps the
* sources 0.19 V out of triode and lets OUT rise to 1.3 V at ff_hot, where V3 needs about 1.05 V
XPN VNC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one source unit feeds the NMOS cascode bias
XNN VNC VNC VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* puts Z1 and Z2 at 0.13 to 0.18 V, so OUT keeps 45 dB of gain down to 0.15 V

* PMOS reference, cascoded like the branches
XPR PR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one source unit; the diode is taken at the cascode's drain, so PR sits near X1 and X2 (70 mV
* above them at tt, since XCR carries four times the current of XC1 or XC2)
XCR PB VPC PR VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode unit

* input pair
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 400 um2 for 0.24 mV of offset sigma; weak inversion, gm / Id of 17 to 24
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
* matched to XM1

* PMOS sources, two 1.25 uA units a side
XP1A X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the longest length the kit's models bin; Vov near 0.39 V keeps gm / Id at 5.7, so a side's
* 320 um2 adds 0.29 mV of offset sigma
XP1B X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP2A X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP2B X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit

* PMOS cascodes
XC1 Y VPC X1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* equal currents in both cascodes hold X1 and X2 equal, so the sources see the same Vds
XC2 OUT VPC X2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to XC1

* NMOS mirror with low-voltage cascodes
XN1 Z1 Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* small on purpose: at 0.31 uA it adds only 0.2 mV of offset sigma, and its pole stays well above
* the replica loops' crossover (a W = 12, L = 12 um pair left them 45 to 48 deg at tt)
XN2 Z2 Y VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matched to XN1
XNC1 Y VNC Z1 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak inversion, Vdsat under 0.06 V; holds Z1 and Z2 equal whatever OUT does
XNC2 OUT VNC Z2 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to XNC1

* output compensation
XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=60 L=60
* about 7.2 pF beside the 6 pF on V3 and 4.5 pF on VC_R: replica loop crossovers 0.3 to 1.1 MHz,
* before the flat region where the two replica loops interact

* wire loads
cw_pb PB VSS 5f
cw_pr PR VSS 2f
cw_vpc VPC VSS 2f
cw_vnc VNC VSS 2f
cw_tail TAIL VSS 5f
cw_x1 X1 VSS 5f
cw_x2 X2 VSS 5f
cw_y Y VSS 5f
cw_z1 Z1 VSS 2f
cw_z2 Z2 VSS 2f
.ends vga_ea
