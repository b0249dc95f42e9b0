* empas_end: the window's end loop, Ir's gate VGH set so that the ramp ends at VRE
.subckt empas_end AVDD AVSS VRE VP VGH PX NB PB ENA ENB NBF

* ---- local RC-filtered bias lines, as in empas_ramp but of their own (the comparator's trip then
* ---- stays off the pedestal driver's lines) and light: at wake-up NB and PB charge 0.1 pF each
* ---- through 1 MOhm, where 0.5 pF through 200 kOhm delayed I1's start by ~0.4 us. NBF also feeds
* ---- the end replica's keep-alive
XRNB NB NBF AVSS rppd w=0.5u l=40u b=19   ; ~1 MOhm
XCNB NBF AVSS cap_cmim w=8u l=8u   ; ~0.1 pF: 100 ns, far above the 10 to 25 ns pulse and far below the 5 us wake-up
XRPB PB PBF AVSS rppd w=0.5u l=40u b=19   ; ~1 MOhm
XCPB PBF AVDD cap_cmim w=8u l=8u   ; ~0.1 pF to AVDD (PB's reference)

* ---- VQ, the loop's pedestal: a unity-gain buffer of VP with gates alone on VP (no packet, no plate)
XBT  BT  PBF AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; tail, two PB units = 2 uA
XB1  BD  VP  BT  AVDD sg13_hv_pmos w=40u l=4u ng=4 as=9.2p ad=7.6p ps=50.4u pd=38.8u   ; input pair, 160 um2 a device: ~0.45 mV (1 sigma) from the kit's mismatch
XB2  VQ  VQ  BT  AVDD sg13_hv_pmos w=40u l=4u ng=4 as=9.2p ad=7.6p ps=50.4u pd=38.8u   ; the other side, its gate on the output: unity gain
XB3  BD  BD  AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; mirror load, long: its mismatch counts ~0.2x at the input
XB4  VQ  BD  AVSS AVSS sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; output side: sinks IL through CL during the ramp
XSQ  VQ  PREN NQ AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; IL's copy off while preset, as IL
XNQ  NQ  NU  AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; sinks IL's copy (as XNUD, Ir/2): the buffer then carries no net current, else VQ sits IL/gm (~12 mV) above VP
XCQ  VQ  AVSS cap_cmim w=26u l=26u   ; ~1 pF: takes the loop ramp's reset packet (~30 fC, ~20 mV), recovered well before the crossing at 3/4 of the cycle
XPQ  VQ  ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: VQ to AVSS

* ---- loop ramp VA: IL = Ir/2 from VGH, CL to VQ, reset with the main ramp's edge pulse (PX)
XMA1 MA1 VGH AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; IL: four units of Ir's pair in series = Ir/2
XMA2 MA2 VGH MA1 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 2
XMA3 MA3 VGH MA2 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 3
XMA4 MA4 VGH MA3 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 4
XSA  VA  PRE MA4 AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; IL off while preset (with XSQ, the DC operating point has no loop current)
XCL  VA  VQ  cap_cmim w=43u l=40.9u                                                         ; ~2.7 pF: with the comparator's ~0.3 pF on VA, VA crosses VRE at ~3/4 of the cycle when the main ramp (Ir/CR) ends at VRE; l tunes it
XSL  VA  RL  VQ  AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; reset switch, ~2 kOhm: tau ~6 ns with CL
XDLA VA  RLD VA  AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; dummy, half of XSL, on VA
XDLQ VQ  RLD VQ  AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; dummy, half of XSL, on VQ

* ---- comparator VA against VRE: two diode-loaded PMOS stages (no saturation, so the slow ramp
* ---- gets a short, steady delay), a mirror stage, a common source at the mirror's balance
XCT1 CT1 PBF AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 uA tail
XC1  O1  VA  CT1 AVDD sg13_hv_pmos w=40u l=4u ng=4 as=9.2p ad=7.6p ps=50.4u pd=38.8u   ; input pair, 160 um2 a device: ~0.45 mV (1 sigma)
XC2  O2  VRE CT1 AVDD sg13_hv_pmos w=40u l=4u ng=4 as=9.2p ad=7.6p ps=50.4u pd=38.8u   ; the other side
XC3  O1  O1  AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; diode load: gain ~5, never at a rail
XC4  O2  O2  AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; diode load
XCT2 CT2 PBF AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 uA tail
XC5  R1  O1  CT2 AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; second pair, small: fast
XC6  R2  O2  CT2 AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; the other side
XC7  R1  R1  AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; diode load
XC8  R2  R2  AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; diode load
XCT3 CT3 PBF AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 2 uA tail
XC9  M1  R1  CT3 AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; third pair, mirror-loaded
XC10 M2  R2  CT3 AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; the other side
XC11 M1  M1  AVSS AVSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; mirror diode
XC12 M2  M1  AVSS AVSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; mirror output
XC13 CQ  M2  AVSS AVSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; common source at XC11's density: it trips with the mirror balanced
XC14 CQ  PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1 uA load, as XC11's current
XC15 CQB CQ  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; inverter
XC16 CQB CQ  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; inverter
XC17 DNB CQB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; DNB low while VA is above VRE
XC18 DNB CQB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; inverter
XCPD CQ  ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: CQ low, so DNB is high (DN off) and no inverter floats

* ---- charge pump on VU: DN = Ir/2 while VA is above VRE, UP = Ir/8 always: the lock puts VA's
* ---- crossing at 3/4 of the cycle, and both currents follow Ir, so the loop gain follows gm
XMD1 MD1 VGH AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; DN source: four units in series = Ir/2, as IL
XMD2 MD2 VGH MD1 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 2
XMD3 MD3 VGH MD2 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 3
XMD4 MD4 VGH MD3 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 4
XSD  VU  DNG MD4 AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; DN switch
XSDB VPS DNGB MD4 AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; DN's dump: with DN off its current flows on into VPS (~VU), so the stack on VGH keeps its node voltages and draws no charge from VGH at each switch
XIP5 DNGB DNG AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; DNGB = not DNG: drives the dump switch
XIN5 DNGB DNG AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter

* ---- DN ends at the edge, not when the comparator falls after the reset (~100 ns later, with its
* ---- own delay): BL is set by PX and cleared once DNB is back high; DNG = NAND(CQB, not BL)
XBP1 BS1 DNB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; BL = NOR(DNB, BLN)
XBP2 BL  BLN BS1  AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second of the series pair
XBN1 BL  DNB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-down
XBN2 BL  BLN AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-down
XBP3 BS2 PX  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; BLN = NOR(PX, BL)
XBP4 BLN BL  BS2  AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second of the series pair
XBN3 BLN PX  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-down
XBN4 BLN BL  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pull-down
XGP1 DNG CQB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; DNG = NAND(CQB, BLN)
XGP2 DNG BLN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; parallel pull-up
XGN1 DNG CQB GS   AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; series pair
XGN2 GS  BLN AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; second of the pair
XMU1 MU1 VGH AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; copy of Ir/2 for UP and the bounds
XMU2 MU2 VGH MU1 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 2
XMU3 MU3 VGH MU2 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 3
XMU4 NU  VGH MU3 AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; unit 4
XNUD NU  NU  AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; Ir/2 into four NMOS units
XNU  NU2 NU  AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; UP sink: one of the four units = Ir/8
XSU  VU  PREN NU2 AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; UP off while preset

* ---- bounds on Ir, half to twice the preset's (0.5 uA): outside them extra UP or DN, so nothing
* ---- winds VU far (at I1 = 0 the window is undefined; a missing edge leaves DN on)
XFR  NF  PBF AVDD AVDD sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 1/8 of a PB unit: 0.125 uA ...
XFC  NF  NU  AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; ... against Ir/2 (as XNUD): less once Ir is under half the preset's
XFD  NF  NF  AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; takes the excess, zero above the floor
XFU  VU  NF  AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4x the excess as extra UP
XHR  NH  PBF AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1/4 of a PB unit: 0.25 uA ...
XHC  NH  NU  AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; ... against Ir/4: more once Ir is over twice the preset's
XHD  NH  NH  AVDD AVDD sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; supplies the deficit, zero under the ceiling
XHU  VU  NH  AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 4x the deficit as extra DN
XCU  VU  AVDD cap_cmim w=20u l=19.5u   ; ~0.6 pF: loop gain estimated ~1.5 per cycle at tt (Ir/2 x 3/4 T x gm/I / CU), ~0.7 at ss_hot; still short of settling by the first judged cycle after EN + 5 us at every corner (doc/failures.rst, fifth attempt)

* ---- VGH: Ir's gate, held through the ramp and loaded from VU during the edge pulse only
XSH  VGH PXN VU AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; sample switch, on during PX
XCH  VGH AVDD cap_cmim w=8u l=8u   ; ~0.1 pF hold (with ~0.1 pF of gates): one update takes ~85% of VU's step

* ---- preset: VPS = PB's density (1 uA per 2/4 um unit), so VGH = VPS gives today's Ir = 0.5 uA
XPS  VPS VPS AVDD AVDD sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; four PB-size units as a diode
XPSN VPS NB  AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; four NB units = 4 uA: VU and VGH (~1 pF) follow within ~0.2 us
XPSU VPS ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; power-down: VPS to AVDD, so Ir and IL are off
XSPU VU  PREN VPS AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; preset switch on VU
XSPH VGH PREN VPS AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; preset switch on VGH

* ---- control. PXN = not PX. ED: EN delayed ~2.5 us (a quarter PB unit into 0.4 pF), so the core
* ---- has settled and the preset is up before the loop starts. W: charged by each edge pulse once
* ---- ED is high, drained by ~0.1 uA: it falls through mid-rail ~3 us after the last edge. PRE =
* ---- not W: at power-down, in a DC operating point with the clock static, and with the clock
* ---- stopped, VU and VGH sit at the preset, the pump is off and the loop ramp is held at VQ
XIP1 PXN PX  AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; inverter
XIN1 PXN PX  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; inverter
XME1 E   PBF AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; a quarter of a PB unit, ~0.25 uA
XCE  E   AVSS cap_cmim w=17u l=17u   ; ~0.4 pF: ~2.5 us to mid-rail, past the core's start-up (I1 and VG within 2% by ~2 us), so the loop does not chase the core's settling
XPE  E   ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: E to AVSS
XIP2 EDN E   AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; inverter, long: E moves slowly
XIN2 EDN E   AVSS AVSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; inverter
XW1  W1  PXN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W charged during PX ...
XW2  W   EDN W1  AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ... once ED is high
XWS  W   NBF AVSS AVSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ~0.1 uA drain: a tenth of an NB unit by L
XCW  W   AVSS cap_cmim w=12u l=12u   ; ~0.2 pF: ~3 us to mid-rail, 0.5 V a cycle while the clock runs
XPW  W   ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: W to AVSS
XIP3 PRE W   AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; PRE = not W; weak PMOS: trips below mid-rail
XIN3 PRE W   AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; inverter
XIP4 PREN PRE AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; inverter
XIN4 PREN PRE AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; inverter

* ---- loop ramp's reset RL = PX or PRE, drivers as the main ramp's (RLD mirrors RL's edge for the dummies)
XPL1 RS1 PX  AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair
XPL2 RLN PRE RS1  AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the pair
XNL1 RLN PX  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNL2 RLN PRE AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XPLS RL  RLN AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XPRS
XNLS RL  RLN AVSS AVSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XNRS
XPLB RLB RLN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; fast inverter
XNLB RLB RLN AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XPLB
XPLD RLD RLB AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; as XPRD
XNLD RLD RLB AVSS AVSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XNRD

* ---- wire-load estimates (schematic, until drawn)
Cw_va  VA  AVSS 15f ; wire-load estimate: CL's top plate, the switch, the comparator
Cw_vq  VQ  AVSS 20f ; wire-load estimate: CL's bottom plate to substrate
Cw_vu  VU  AVSS 5f ; wire-load estimate
Cw_vgh VGH AVSS 10f ; wire-load estimate: to the ramp block's Ir pair
Cw_o1  O1  AVSS 3f ; wire-load estimate
Cw_o2  O2  AVSS 3f ; wire-load estimate
Cw_r1  R1  AVSS 2f ; wire-load estimate
Cw_r2  R2  AVSS 2f ; wire-load estimate
Cw_m2  M2  AVSS 2f ; wire-load estimate
Cw_cq  CQ  AVSS 2f ; wire-load estimate
Cw_dnb DNB AVSS 2f ; wire-load estimate
Cw_rl  RL  AVSS 3f ; wire-load estimate
Cw_rld RLD AVSS 3f ; wire-load estimate
Cw_w   W   AVSS 2f ; wire-load estimate
Cw_bd   BD   AVSS 2f ; wire-load estimate
Cw_bl   BL   AVSS 2f ; wire-load estimate
Cw_bln  BLN  AVSS 2f ; wire-load estimate
Cw_bs1  BS1  AVSS 1f ; wire-load estimate
Cw_bs2  BS2  AVSS 1f ; wire-load estimate
Cw_bt   BT   AVSS 2f ; wire-load estimate
Cw_cqb  CQB  AVSS 2f ; wire-load estimate
Cw_ct1  CT1  AVSS 2f ; wire-load estimate
Cw_ct2  CT2  AVSS 2f ; wire-load estimate
Cw_ct3  CT3  AVSS 2f ; wire-load estimate
Cw_dng  DNG  AVSS 2f ; wire-load estimate
Cw_dngb DNGB AVSS 2f ; wire-load estimate
Cw_e    E    AVSS 2f ; wire-load estimate
Cw_edn  EDN  AVSS 2f ; wire-load estimate
Cw_gs   GS   AVSS 1f ; wire-load estimate
Cw_m1   M1   AVSS 2f ; wire-load estimate
Cw_ma1  MA1  AVSS 1f ; wire-load estimate
Cw_ma2  MA2  AVSS 1f ; wire-load estimate
Cw_ma3  MA3  AVSS 1f ; wire-load estimate
Cw_ma4  MA4  AVSS 1f ; wire-load estimate
Cw_md1  MD1  AVSS 1f ; wire-load estimate
Cw_md2  MD2  AVSS 1f ; wire-load estimate
Cw_md3  MD3  AVSS 1f ; wire-load estimate
Cw_md4  MD4  AVSS 1f ; wire-load estimate
Cw_mu1  MU1  AVSS 1f ; wire-load estimate
Cw_mu2  MU2  AVSS 1f ; wire-load estimate
Cw_mu3  MU3  AVSS 1f ; wire-load estimate
Cw_nf   NF   AVSS 2f ; wire-load estimate
Cw_nh   NH   AVSS 2f ; wire-load estimate
Cw_nq   NQ   AVSS 1f ; wire-load estimate
Cw_nu   NU   AVSS 3f ; wire-load estimate
Cw_nu2  NU2  AVSS 1f ; wire-load estimate
Cw_pre  PRE  AVSS 3f ; wire-load estimate
Cw_pren PREN AVSS 3f ; wire-load estimate
Cw_pxn  PXN  AVSS 2f ; wire-load estimate
Cw_rlb  RLB  AVSS 1f ; wire-load estimate
Cw_rln  RLN  AVSS 2f ; wire-load estimate
Cw_rs1  RS1  AVSS 1f ; wire-load estimate
Cw_vps  VPS  AVSS 3f ; wire-load estimate
Cw_nbf  NBF  AVSS 3f ; wire-load estimate
Cw_pbf  PBF  AVSS 3f ; wire-load estimate
Cw_w1   W1   AVSS 1f ; wire-load estimate
.ends empas_end
