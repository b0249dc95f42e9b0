* empas_ramp: pedestal driver, ramp capacitor and its reset, clock-edge reset pulse
.subckt empas_ramp AVDD AVSS VR VP DR CKA HDA ENA ENB NB PB

* ---- local RC-filtered copies of the bias lines: the reset edges (through XNM and XMI2's
* ---- gate-drain overlaps) would otherwise kick NB and PB, which also bias the level shift and
* ---- the clamp, and show up as a glitch in I1 at every clock edge
XRNB NB NBF AVSS rppd w=0.5u l=40u b=3   ; ~200 kOhm
XCNB NBF AVSS cap_cmim w=18u l=18u   ; ~0.5 pF: 100 ns, far above the 10 to 25 ns pulse and far below the 5 us wake-up
XRPB PB PBF AVSS rppd w=0.5u l=40u b=3   ; ~200 kOhm
XCPB PBF AVDD cap_cmim w=18u l=18u   ; ~0.5 pF to AVDD (PB's reference)

* ---- pedestal driver
XQF  VC DR VP AVSS npn13G2 Nx=1 selft=0                                                       ; self-heating off: at ~6 uW the model's rth (11.5 K/mW) heats it by 0.07 K, and its thermal node stalls ngspice at zero current in power-down; emitter follower: ~5.5 uA, beta ~700, base current ~8 nA from DR
XMS  VP NBF AVSS AVSS sg13_hv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; emitter sink, 6 NB units = 6 uA: npn keeps 5.5 uA after Ir; its gm sets the VP pole of the replica loop
XMF  VC PBF AVDD AVDD sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; collector feed, 8 PB units = 8 uA > 5.5 uA collector current
XQD  VC VC VD AVSS npn13G2 Nx=1 selft=0                                                       ; self-heating off, as XQF; collector clamp, upper diode: Vbe, takes the ~2.5 uA the collector leaves
XCC  VC AVSS cap_cmim w=26u l=26u                                                              ; 1 pF: holds VC while the follower answers the reset edges
XND  VD VD AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; collector clamp, lower diode: Vgs tracks the replica follower's Vgs
XPV  VP ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; power-down: VP to AVSS
XPC  VC ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; power-down: VC to AVSS

* ---- wake-up boost of the replica loop while HOLD holds the ramp: 2 uA more into DR as long as
* ---- VP sits below its operating level, so DR and VP come up within the hold at the lowest I1;
* ---- the detector opens the switch once VP arrives, so the loop settles from its own current
XBD1 BD1 PBF AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; two PB units, 2 uA: DR's 2 pF up by ~1 V/us
XBD2 BD2 HDA BD1 AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; switch: only while HOLD is high
XBD3 DR DET BD2 AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; switch: on while VP is low (DET high)
XMD  DET VP AVSS AVSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; detector: at ~25 nA it trips with VP ~40 mV below its lowest operating level
XLD  DET PBF AVDD AVDD sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; detector load, ~25 nA
XDPD DET ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; power-down: DET at AVSS, boost off

* ---- ramp
XMI1 MI PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; Ir: two PB units in series = 0.5 uA, > 1.5 V of headroom over VR
XMI2 MI2 PBF MI AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; second unit of the series pair
XST1 VR STOPN MI2 AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; Ir's steering switch to VR: on (Vgs ~2.4 V, ~1 mV at 0.5 uA) unless the clock has stopped; off, VR holds and can only leak down into MI2
XST2 MI2 CO AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; Ir's dump while stopped: MI2 goes ~0.7 V down to AVSS, XMI2 stays saturated, so the pair's gate line PBF is hardly kicked (~1 mV) at the stop and at the restart
XCR  VR VP cap_cmim w=73u l=72u                                                              ; 7.9 pF: swing = 0.5 uA * 0.98 us / 8.2 pF ~ 60 mV, which takes M10 from the ~50 mV pedestal to ~VREF at MIM bcs (the triode bends most past VREF) and ~10% short of it at MIM wcs; l tunes the swing
XCDR DR AVSS cap_cmim w=36u l=36u   ; ~2 pF: dominant pole of the replica loop, below the npn follower's pole at VP; charged by 0.6 I1 at wake-up; drawn with the ramp's capacitors, outside the matched core
XSW  VR RST VP AVSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u     ; reset switch: ~0.4 kOhm, tau ~3 ns with CR, settled within a 20 ns pulse
XDR  VR RSTD VR AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; dummy, half of XSW: takes back the charge XSW leaves on VR
XDP  VP RSTD VP AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; dummy, half of XSW, on the VP side

* ---- edge delay: DL precharged high while CKA is low, discharged by 2 uA once CKA rises
XPX  DL CKA AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; precharge within the 500 ns low phase
XNX  DL CKA XM AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch of the starved pull-down
XNM  XM NBF AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 4 NB units = 4 uA: sets the delay with CX, ~16 ns (10 to 25 ns over the corners): the ramp starts sooner after the edge, so the output mirror has settled by 10% of the cycle
XCX  DL AVSS cap_cmim w=4.2u l=4.2u                                                           ; 26.5 fF (+ ~13 fF of gates and junctions): ~16 ns to mid-rail at 4 uA
XPXN XN DL AVDD AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; trip detector, PMOS 3x the NMOS: trips near AVDD/2; short, for little gate-drain overlap back into DL
XNXN XN DL AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; as XPXN; XN rises once DL falls below ~AVDD/2
XCXN XN AVSS cap_cmim w=6u l=6u                                                              ; ~54 fF, several times the gates and junctions on XN: the detector's output outweighs its coupling back into the high-impedance DL, so the trip settles in ngspice (ff_cold, mismatch samples)

* ---- CKN = not CKA
XPCK CKN CKA AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small inverter, one gate of load
XNCK CKN CKA AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XPCK

* ---- P = NOR(CKN, XN) = CKA and DL: high from the CKA edge until the delay runs out
XPP1 PS  CKN AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair, 2x for the stack
XPP2 P   XN  PS   AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; second of the pair
XNP1 P   CKN AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNP2 P   XN  AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XCPX P    AVSS cap_cmim w=6u l=6u   ; ~54 fF on P, as XCRN on RSTN: P's edges at the clock edge and at the delay's trip take ~2 ns

* ---- RSTN = NOR(P, HDA, ENB); RST = not RSTN drives the switch, RSTD = not RST the dummies
XPR3 RS1  ENB AVDD AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series triple, 3x for the stack; the static inputs (ENB, HDA) on top: in operation both are on, so the inner nodes RS1 and RS2 sit on AVDD through them
XPR2 RS2  HDA RS1  AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; second of the triple
XPR1 RSTN P   RS2  AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; the switching input P next to the output: on top, its turn-on at the delay's trip put its channel charge on RS1 (~3 fF, held by nothing while XPR1 was off), and ngspice's first iterate threw RS1 by tens of volts
XNR1 RSTN P   AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNR2 RSTN HDA AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNR3 RSTN ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XCRN RSTN AVSS cap_cmim w=6u l=6u   ; ~54 fF, several times RSTN's gates and junctions: its edges (~2 ns) span several solver steps, so the iterates at the reset's end stay near the rails
XPRS RST  RSTN AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; moderate driver: ~1 ns edges on XSW's gate, small Miller kick from RSTN
XNRS RST  RSTN AVSS AVSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XPRS
XPRB RSTB RSTN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; fast inverter: RSTB follows RSTN within ~0.2 ns
XNRB RSTB RSTN AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XPRB
XPRD RSTD RSTB AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; same driver as XPRS: the dummies' edge mirrors XSW's, so their charge cancels
XNRD RSTD RSTB AVSS AVSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XPRD

* ---- missing-edge detector (doc/notes/ramp.rst, "A stopped clock"): a timer VT restarted
* ---- after each rising clock edge and sampled onto VH just before that; once VTD = VT/1.09 passes
* ---- VH, ~1.1 periods have gone by without an edge, and CO steers Ir away from CR until the next
XRPT PB PBT AVSS rppd w=0.5u l=40u b=3   ; ~200 kOhm: the detector's own filtered PB, so its edges stay off PBF (Ir)
XCPT PBT AVDD cap_cmim w=13u l=13u   ; ~0.25 pF to AVDD: 50 ns

* timer: VT ramps at ~0.9 V/us from TR, the reset after each edge
XMT  VT PBT AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; half a PB unit, ~0.5 uA, saturated up to VT ~ AVDD - 0.2 V; its droop moves the trip by a small part of itself (a ratio of two points on one ramp)
XCT  VT AVSS cap_cmim w=18u l=18u                                                              ; ~0.5 pF: VT ~1 V one period after TR, inside the comparator's input range
XCTB VTD VT cap_cmim w=16u l=16u                                                                ; ~0.39 pF, top plate on the tap, so the bottom plate's parasitic loads VT alone
XCTA VTD AVSS cap_cmim w=4.3u l=4.3u                                                            ; ~28 fF, top plate on the tap: with ~6 fF of gates and junctions on VTD, 0.09 of XCTB, VTD = VT/1.09; its size sets the trip ratio
XRT1 VT TR AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; timer reset: ~1 mA from a saturated VT, then ~0.6 kOhm, tau ~0.4 ns on ~0.55 pF, settled well within TR
XRD1 VTD TR AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; the tap's own reset: its charge is defined every cycle (after a stop it sits at VT)
XKV  VTD PBT VT AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; keeper: off while VT is below PBT (every running cycle); once the timer saturates near AVDD it holds VTD at VT, so a stop of any length stays tripped and VTD has a DC point
XVTE VT ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; power-down: VT at AVDD, so after EN the detector starts saturated, as after a stop
XVDE VTD ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; power-down: VTD at AVSS

* TR: PN = not P, coupled into TR through XCTR and drained by XTRR: a pulse one gate after P
* falls, i.e. after the sample switch has opened
XQP1 PN P AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; small inverter: one gate of load on P; drives XCTR in ~1 ns
XQN1 PN P AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; as XQP1
XCTR TR PN cap_cmim w=7u l=7u                                                                   ; ~75 fF, ~6x the gates on TR: TR steps to ~2.7 V when PN rises
XTRR TR AVDD AVSS AVSS sg13_hv_nmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; ~60 kOhm: TR decays with ~12 ns (above 1 V for ~15 ns); at PN's fall it turns on the other way and ends the negative step
XTRC AVSS AVSS TR AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; clamp: when PN falls (P rises) TR would step to ~-2.5 V and not recover within P; the clamp stops it near -0.7 V, so TR is back near AVSS when P falls

* sample VT onto VH while P is high; after a stop (and after EN, VT starting at AVDD) the timer is
* saturated, and XPHS holds VH at PBT whatever the sample brings
XSB  VT P VH AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; sample switch: ~15 kOhm at VT ~1 V, tau ~3 ns on VH within the 16 ns of P
XCH  VH AVSS cap_cmim w=8u l=8u                                                                 ; ~0.1 pF hold, a sixth of VT's: each sample keeps ~0.17 of the old VH (the charge shared with VT); XSB's channel charge and overlap move VH by ~-13 mV at its opening, ~-1.3% of a period
XPHS VH SATN PBT AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; while the timer is saturated (stopped clock, power-down, a DC point), VH is held at PBT: well below VTD (tripped) and above any VTD of the first cycle after the restart

* SAT: the timer saturated (no edge for ~3 us): VT above PBT + |Vtp| turns XSS on
XSS  SATX PBT VT AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; sensor: conducts only once XMT runs out of headroom
XSL  SATX NBF AVSS AVSS sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; ~50 nA pull-down: SATX falls ~0.3 us after TR, well before the next edge
XSE  SATX ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; power-down: SATX at AVDD (VH then precharged through XPHS)
XSIP SATN SATX AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; SATN = not SATX; long devices: SATX moves slowly and only around a stop
XSIN SATN SATX AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; as XSIP

* comparator VTD against VH: PMOS pair (inputs 0 to ~1.4 V), NMOS mirror; CO high = stopped
XCP  CTL PBT AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; tail, two PB units, 2 uA: ~30 ns from the crossing to the steering at ~0.8 mV/ns
XCA  CD VTD CTL AVDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; pair: 2 um2, ~2 mV of offset (1 sigma), 0.2% of the trip time; bodies on AVDD, not on the tail, whose ~0.8 V fall at each reset would reach VH through the off device's gate-to-well capacitance
XCB  CO VH CTL AVDD sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            ; as XCA; CO rises once VTD passes VH
XCM1 CD CD AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; mirror diode, 2 uA
XCM2 CO CD AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; mirror output: holds CO near AVSS while VTD is below VH
XCDB CD NBF AVSS AVSS sg13_hv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; ~50 nA bleed: the mirror's gate has a DC point while stopped (XCA off, VTD at AVDD); 2.5% of the tail, ~1 mV of input offset
XCR2 CO HDA AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; CO to AVSS while HOLD holds the ramp: Ir keeps its path into VR and VP while CR is shorted anyway, as before (and in the DC point that the benches start from); 2x the tail current at any corner
XCR3 CO ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; power-down: CO at AVSS
XSP  STOPN CO AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; STOPN = not CO, threshold ~0.9 V (weak PMOS, strong NMOS): the steering acts early in CO's slow rise
XSN  STOPN CO AVSS AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as XSP

* ---- wire-load estimates (schematic, until drawn)
Cw_vr   VR   AVSS 10f ; wire-load estimate: CR's top-plate strap and the switch
Cw_nbf  NBF  AVSS 3f  ; wire-load estimate
Cw_pbf  PBF  AVSS 3f  ; wire-load estimate
Cw_vp   VP   AVSS 40f ; wire-load estimate: CR's bottom plate (Metal5, ~5200 um2) to substrate
Cw_vc   VC   AVSS 5f  ; wire-load estimate
Cw_vd   VD   AVSS 2f  ; wire-load estimate
Cw_mi   MI   AVSS 1f  ; wire-load estimate
Cw_dl   DL   AVSS 3f  ; wire-load estimate
Cw_xm   XM   AVSS 1f  ; wire-load estimate
Cw_xn   XN   AVSS 2f  ; wire-load estimate
Cw_ckn  CKN  AVSS 2f  ; wire-load estimate
Cw_ps   PS   AVSS 1f  ; wire-load estimate
Cw_p    P    AVSS 2f  ; wire-load estimate
Cw_rs1  RS1  AVSS 1f  ; wire-load estimate
Cw_rs2  RS2  AVSS 1f  ; wire-load estimate
Cw_rstn RSTN AVSS 3f  ; wire-load estimate
Cw_rst  RST  AVSS 5f  ; wire-load estimate
Cw_rstb RSTB AVSS 1f  ; wire-load estimate
Cw_rstd RSTD AVSS 5f  ; wire-load estimate
Cw_mi2  MI2  AVSS 1f  ; wire-load estimate
Cw_stopn STOPN AVSS 2f ; wire-load estimate
Cw_pbt  PBT  AVSS 3f  ; wire-load estimate
Cw_vt   VT   AVSS 3f  ; wire-load estimate: timer, tap, sensor and sample switch
Cw_vtd  VTD  AVSS 1f  ; wire-load estimate: short, between the tap's plates and the pair
Cw_pn   PN   AVSS 1f  ; wire-load estimate
Cw_tr   TR   AVSS 3f  ; wire-load estimate: to the timer's and the tap's resets
Cw_vh   VH   AVSS 1f  ; wire-load estimate
Cw_satx SATX AVSS 1f  ; wire-load estimate
Cw_satn SATN AVSS 1f  ; wire-load estimate
Cw_ctl  CTL  AVSS 1f  ; wire-load estimate
Cw_cd   CD   AVSS 1f  ; wire-load estimate
Cw_co   CO   AVSS 1f  ; wire-load estimate
Cw_det  DET  AVSS 2f  ; wire-load estimate
Cw_bd1  BD1  AVSS 1f  ; wire-load estimate
Cw_bd2  BD2  AVSS 1f  ; wire-load estimate
.ends empas_ramp
