* albvga drain boost amplifier
.subckt vga_boost VDD VSS INP INN OUT IBN TAIL_OUT TAIL_IN

* IBN diode and NMOS bias copies, 1.25 uA units
XND1 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L = 0.25 puts Vdsat near 0.19 V, so the N2 sink of the same unit lets OUT reach the fold gate
XND2 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode unit
XNF1 PB IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two units feed the 2.5 uA PMOS reference; its error moves both branches alike
XNF2 PB IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feed unit
XNV VPC IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit biases the cascode gate

* cascode gate
XPC VPC VPC VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* narrow lvt diode, Vov of 0.6 to 0.85 V: X1 and X2 sit 0.45 to 0.62 V below VDD, which keeps
* the sources 0.2 V out of triode and leaves the input pair at least 0.6 V of drain room

* PMOS reference, cascoded like the branches
XPR PR PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one source unit; the diode is taken at the cascode's drain, so PR follows X1 and X2
XCR PB VPC PR VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode unit at 2.5 uA, twice the density of XC1 and XC2 at 1.25 uA: PR sits about 40 mV
* nearer VDD than X1 and X2 at tt, the same for both branches, so their currents move alike

* input pair, two units a side for a common-centroid layout
XM1A X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=30 L=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* weak inversion at 4.4 uA a unit, gm / Id of 18 to 25; 180 um2 a side gives 0.35 mV of offset sigma
XM1B X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 W=30 L=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pair unit
XM2A X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 W=30 L=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pair unit
XM2B X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 W=30 L=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* pair unit

* tail, driven by the X1 branch
XMT TAIL TAIL_IN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the X1 branch forces M1 to carry I_P - I_N, so the tail takes exactly twice that and its own
* mismatch and noise stay out of the output; W = 10 um keeps TAIL_OUT near 0.7 V at 17.5 uA
XRZ TAIL_OUT TAIL_ZERO VSS sky130_fd_pr__res_high_po W=1 L=10
* about 3.6 kOhm: a zero near 11 MHz recovers the phase that the boost loop's own crossover takes
XCT TAIL_ZERO VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45
* about 4 pF: tail loop crossover 4.5 to 8 MHz, 68 to 83 deg at every corner

* PMOS sources, four 2.5 uA units a side
XP1A X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Vov near 0.39 V keeps gm / Id at 5.6, so a side's 320 um2 adds 0.25 mV of offset sigma and
* little noise; lvt, because a regular PMOS reference would need 1.5 V at ss_cold
XP1B X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP1C X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP1D X1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP2A X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP2B X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP2C X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit
XP2D X2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source unit

* cascodes
XC1 TAIL_OUT VPC X1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* weak inversion at 1.25 uA; equal currents in both cascodes hold X1 and X2 equal
XC2 OUT VPC X2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to XC1

* NMOS sinks, one unit a branch
XN1 TAIL_OUT IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias unit; the only output device is N2, so no mirror stands in the signal path
XN2 OUT IBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XN1; OUT stays within 0.36 V of TAIL_OUT, which costs under 0.1 mV of offset at
* this output resistance

* output compensation
XCC OUT_ZERO VSS sky130_fd_pr__cap_mim_m3_1 W=47 L=47
* about 4.4 pF, with the fold gates beside it: one side's loop crosses over at 3 to 7 MHz
XRC OUT OUT_ZERO VSS sky130_fd_pr__res_high_po W=1 L=17
* about 5.9 kOhm at tt, a zero near 6 MHz: both boost loops together in common mode have 12 dB
* more gain than one side, since the shared tail takes the triode pair out of their plant, and
* cross over at 4 to 7 MHz, where the zero gives back the phase that the fold source pole takes

* wire loads
cw_pb PB VSS 5f
cw_pr PR VSS 2f
cw_vpc VPC VSS 2f
cw_x1 X1 VSS 5f
cw_x2 X2 VSS 5f
cw_tail TAIL VSS 5f
cw_tail_zero TAIL_ZERO VSS 2f
cw_out_zero OUT_ZERO VSS 2f
.ends vga_boost
