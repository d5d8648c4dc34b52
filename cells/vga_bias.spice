* albvga bias and references
.subckt vga_bias VDD VSS IREF VINP VINN IC2 VCMIN S_REF V_T IBN_VTOI IBP_VTOI IBN_CORE
+ IBP_CORE IBN_SRC IBN_DRN IBN_BSTP IBN_BSTN SERVO_OUT SERVO_IN FOLLOWER_OUT FOLLOWER_IN

* reference diode, four 2.5 uA units
* W = 1 um, L = 4 um: Vov near 0.3 V at 2.5 uA, long for matching
XMNR1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS copies
* same unit: one feeds the PMOS reference, two make IBP_VTOI, one biases the servo
XMNP PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV1 IBP_VTOI IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV2 IBP_VTOI IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS TAIL IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference and copies, 2.5 uA units
* W = 4 um, L = 2 um keeps Vov near 0.16 V at tt
XMPR PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPV1 IBN_VTOI PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPV2 IBN_VTOI PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC IBN_CORE PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS IBN_SRC PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD IBN_DRN PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBP IBN_BSTP PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBN IBN_BSTN PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL NLD PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units of spare current into S_REF, which the follower's shunt takes back
XMPM1 S_REF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPM2 S_REF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-Vdsat NMOS mirror, 2.5 uA units
* W = 8 um, L = 4 um: Vdsat about 0.08 V at ss_cold against 0.23 V for the IREF unit, so the
* IBP_CORE sinks keep their saturation margin under the core's regular-pfet diode; fed by a PREF
* copy because the IREF diode is another unit
XMNL NLD NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNI1 IBP_CORE NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNI2 IBP_CORE NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNI3 IBP_CORE NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNI4 IBP_CORE NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input common-mode sense
* W = 0.35 um, L = 110 um, about 108 kOhm each
XRS1 VINP VCMIN VSS sky130_fd_pr__res_high_po W=0.35 L=110
XRS2 VINN VCMIN VSS sky130_fd_pr__res_high_po W=0.35 L=110

* overdrive reference
* A current-mode bandgap. The amplifier holds BGA at BGB, so each branch carries
* Vbe / R1 + VT ln(8) / R2 and Rb a 5/6 copy of it: VREF - G0 = (5/6) (Rb / R1) (Vbe + (R1 / R2) VT ln(8)).
* That is a ratio of like res_high_po units times a junction voltage, so the supply does not enter
* and the resistors' corner and temperature cancel in the ratio instead of against each other

* junctions, one unit against eight, collectors and bases on VSS
XQA VSS VSS BGA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8 VSS VSS BGE sky130_fd_pr__pnp_05v5_W3p40L3p40

* R2 and the two R1, units of about 22 kOhm
* R1 / R2 = 13 sets the junction and VT shares so that VREF - G0 rises about 5 % from -40 C to
* 85 C, which offsets the pair's overdrive falling against the servo's square-law figure when hot
XR2 BGB BGE VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A1 BGA bga_1 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A2 bga_1 bga_2 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A3 bga_2 bga_3 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A4 bga_3 bga_4 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A5 bga_4 bga_5 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A6 bga_5 bga_6 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A7 bga_6 bga_7 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A8 bga_7 bga_8 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A9 bga_8 bga_9 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A10 bga_9 bga_10 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A11 bga_10 bga_11 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A12 bga_11 bga_12 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1A13 bga_12 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B1 BGB bgb_1 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B2 bgb_1 bgb_2 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B3 bgb_2 bgb_3 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B4 bgb_3 bgb_4 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B5 bgb_4 bgb_5 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B6 bgb_5 bgb_6 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B7 bgb_6 bgb_7 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B8 bgb_7 bgb_8 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B9 bgb_8 bgb_9 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B10 bgb_9 bgb_10 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B11 bgb_10 bgb_11 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B12 bgb_11 bgb_12 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XR1B13 bgb_12 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21.9

* branch sources and the 5/6 copy into Rb and Rc, the servo leg unit
XMBA1 BGA BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBA2 BGA BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBA3 BGA BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBA4 BGA BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBA5 BGA BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBA6 BGA BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBB1 BGB BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBB2 BGB BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBB3 BGB BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBB4 BGB BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBB5 BGB BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBB6 BGB BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBO1 VREF BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBO2 VREF BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBO3 VREF BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBO4 VREF BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBO5 VREF BGG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Rb and Rc
* Rb sets VREF - G0 near 0.18 V; Rc lifts G0 near 0.27 V, so the servo inputs leave its tail room
XRVB1 VREF rvb_1 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XRVB2 rvb_1 G0 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XRVC1 G0 rvc_1 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XRVC2 rvc_1 rvc_2 VSS sky130_fd_pr__res_high_po W=0.35 L=21.9
XRVC3 rvc_2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=21.9

* reference amplifier
* lvt NMOS inputs of 64 um2 on BGB (the diode side) and BGA, whose common mode is one Vbe,
* 0.60 to 0.82 V over the corners; W = 16 um, L = 4 um keeps their Vgs low enough that the
* low-Vdsat tail holds at ss_hot, where BGA sits lowest against their threshold
XMBI1 BGD BGB BGT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBI2 BGG BGA BGT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBL1 BGD BGD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL2 BGG BGD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBT BGT NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB BGG VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* reference start-up
* A trickle into BGA keeps BGA above BGB while the junctions are off, so the amplifier pulls the
* sources on from any low state. MBK pulls BGG down until BGA reaches a threshold, which covers
* the range where the amplifier's inputs are still off. MBKL bounds that pull to one 2.5 uA unit,
* which left the operating point to Newton's method at more corners than an unbounded switch
XMBF BGA PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBU BGS PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBS BGS BGA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBK BGG BGS BGK VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBKL BGK NLD VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* overdrive pair
* the W/L of the S_REF tracker at four times its area, so their Vth mismatch moves the overdrive
* half as much; MRA carries a quarter of MRB's current, so its overdrive is half of MRB's, and
* the servo sets VREF - G0 between their gates: Vov(MRB) = 2 (VREF - G0) in square law, whatever
* beta is
XMRB VSS G0 SB SB sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMRA VSS VREF SA SA sky130_fd_pr__pfet_01v8_lvt W=6 L=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* servo legs, one servo-driven unit and one trickle unit each
* W = 8 um, L = 4 um: 32 um2 keeps the 1:4 ratio and the tracker's copy within about 2 %, since
* at 0.15 V of overdrive a leg's current moves 1.3 % for each mV of Vth
* the trickle units are PREF copies of about 0.12 uA that keep the servo inputs conducting
* when the servo side carries nothing; every leg has one, so the 1:4 ratio holds
XMLA SA SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA SA PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB1 SB SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB2 SB SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB3 SB SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB4 SB SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFB1 SB PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFB2 SB PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFB3 SB PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFB4 SB PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* servo amplifier
* lvt NMOS pair of 64 um2 each, whose offset counts twice in the overdrive; lvt so the tail holds at
* ff_hot, where SA and SB sit lowest; the loads repeat the leg unit at about the same current, so
* SERVO_OUT sits at the diode's level
XMS1 OA SB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 SERVO_OUT SA TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSL1 OA OA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSL2 SERVO_OUT OA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole of the servo, to VDD as the leg gates follow the supply
XCS SERVO_OUT VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* S_REF tracker, a flipped voltage follower
* MTK has MRB's W/L at a quarter of its area and the input pair's L = 2 um, and carries a copy of
* MRB's current from the FOLLOWER sinks; MSH takes whatever else reaches S_REF (R1's I_C2 and the
* spare), so I_C2 does not move the tracker's overdrive
XMTK FOLLOWER_OUT VCMIN S_REF S_REF sky130_fd_pr__pfet_01v8_lvt W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* MSH lvt, so FOLLOWER stays low and MTK keeps its drain room at ff_hot
XMSH S_REF FOLLOWER_IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCF FOLLOWER_OUT VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32
* about 3 pF across MSH splits the follower's poles: FOLLOWER dominates and the S_REF pole moves
* past the crossover. Without it the loop had 21 deg at tt and pulled the replica loops down too
XCM FOLLOWER_OUT S_REF sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* tracker current
* one leg into a one-unit diode, four sink units: MRB's current; W = 4 um, L = 8 um for matching
XMLT NTD SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFT NTD PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD NTD NTD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS1 FOLLOWER_OUT NTD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS2 FOLLOWER_OUT NTD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS3 FOLLOWER_OUT NTD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS4 FOLLOWER_OUT NTD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S_REF supply
* four legs for the tracker, and the I_C2 / 2 diode copied twice for R1
XMLS1 S_REF SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLS2 S_REF SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLS3 S_REF SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLS4 S_REF SERVO_IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFS1 S_REF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFS2 S_REF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFS3 S_REF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFS4 S_REF PREF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet lvt, two diode units and four copies, so the copies hold with 0.25 V at ss_cold; L = 2 um
* keeps the copy within a few percent while its Vsd runs from 0.2 V to 1 V
XMC2A IC2 IC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2B IC2 IC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2S1 S_REF IC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2S2 S_REF IC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2S3 S_REF IC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2S4 S_REF IC2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* R1
* the generator's own I_C2 output sinks R1's current at V_T, so no copy sits between I_C2 and Vds;
* W = 1.41 um, L = 48 um sets Vds = I_C2 R1 near 190 mV at maximum gain, tt
XR1 S_REF V_T VSS sky130_fd_pr__res_high_po W=1.41 L=48

* wire loads
cw_iref IREF VSS 5f
cw_pref PREF VSS 20f
cw_ic2 IC2 VSS 5f
cw_vcmin VCMIN VSS 5f
cw_s_ref S_REF VSS 10f
cw_v_t V_T VSS 5f
cw_vref VREF VSS 5f
cw_sa SA VSS 5f
cw_sb SB VSS 5f
cw_tail TAIL VSS 2f
cw_oa OA VSS 2f
cw_servo SERVO_OUT VSS 10f
cw_follower FOLLOWER_OUT VSS 5f
cw_ntd NTD VSS 2f
cw_g0 G0 VSS 2f
cw_rvb_1 rvb_1 VSS 1f
cw_rvc_1 rvc_1 VSS 1f
cw_rvc_2 rvc_2 VSS 1f
cw_nld NLD VSS 5f
cw_bga BGA VSS 5f
cw_bgb BGB VSS 5f
cw_bge BGE VSS 5f
cw_bgg BGG VSS 10f
cw_bgd BGD VSS 2f
cw_bgt BGT VSS 2f
cw_bgs BGS VSS 2f
cw_bgk BGK VSS 1f
cw_bga_1 bga_1 VSS 1f
cw_bga_2 bga_2 VSS 1f
cw_bga_3 bga_3 VSS 1f
cw_bga_4 bga_4 VSS 1f
cw_bga_5 bga_5 VSS 1f
cw_bga_6 bga_6 VSS 1f
cw_bga_7 bga_7 VSS 1f
cw_bga_8 bga_8 VSS 1f
cw_bga_9 bga_9 VSS 1f
cw_bga_10 bga_10 VSS 1f
cw_bga_11 bga_11 VSS 1f
cw_bga_12 bga_12 VSS 1f
cw_bgb_1 bgb_1 VSS 1f
cw_bgb_2 bgb_2 VSS 1f
cw_bgb_3 bgb_3 VSS 1f
cw_bgb_4 bgb_4 VSS 1f
cw_bgb_5 bgb_5 VSS 1f
cw_bgb_6 bgb_6 VSS 1f
cw_bgb_7 bgb_7 VSS 1f
cw_bgb_8 bgb_8 VSS 1f
cw_bgb_9 bgb_9 VSS 1f
cw_bgb_10 bgb_10 VSS 1f
cw_bgb_11 bgb_11 VSS 1f
cw_bgb_12 bgb_12 VSS 1f
.ends vga_bias
