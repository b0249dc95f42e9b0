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

* ---- ramp
XMI1 MI PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; Ir: two PB units in series = 0.5 uA, > 1.5 V of headroom over VR
XMI2 VR PBF MI AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; second unit of the series pair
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

* ---- RSTN = NOR(P, HDA, ENB); RST = not RSTN drives the switch, RSTD = not RST the dummies
XPR1 RS1  P   AVDD AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series triple, 3x for the stack
XPR2 RS2  HDA RS1  AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; second of the triple
XPR3 RSTN ENB RS2  AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; third of the triple
XNR1 RSTN P   AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNR2 RSTN HDA AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNR3 RSTN ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XPRS RST  RSTN AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; moderate driver: ~1 ns edges on XSW's gate, small Miller kick from RSTN
XNRS RST  RSTN AVSS AVSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XPRS
XPRB RSTB RSTN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; fast inverter: RSTB follows RSTN within ~0.2 ns
XNRB RSTB RSTN AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XPRB
XPRD RSTD RSTB AVDD AVDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  ; same driver as XPRS: the dummies' edge mirrors XSW's, so their charge cancels
XNRD RSTD RSTB AVSS AVSS sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; as XPRD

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
.ends empas_ramp
