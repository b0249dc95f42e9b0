* empas_ramp: pedestal driver, ramp capacitor with its reset, ramp end loop
.subckt empas_ramp AVDD AVSS VR VP DR CKA HDA ENA ENB NB PB X S3

* ---- local RC-filtered copies of the bias lines: the reset edges (through XNM and XMI2's
* ---- gate-drain overlaps) would otherwise kick NB and PB, which also bias the level shift and
* ---- the clamp, and show up as a glitch in I1 at every clock edge
XRNB NB NBF AVSS rppd w=0.5u l=40u b=3   ; ~200 kOhm
XCNB NBF AVSS cap_cmim w=18u l=18u   ; ~0.5 pF: 100 ns, far above the 20 to 50 ns edges and far below the 5 us wake-up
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
XMI1 MI IRG AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; Ir: copy of MV's current, series pair as the diode, > 1.5 V of headroom over VR
XMI2 VR IRG MI AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; second unit of the series pair
XCR  VR VP cap_cmim w=73u l=62u                                                              ; 6.8 pF: swing = 0.5 uA * 0.97 us / 7.1 pF ~ 68 mV, which takes M10 from the 60 mV pedestal to ~VREF past the follower Vgs change (peak ~40 uA at full scale); l tunes the swing
XSW  VR RST VP AVSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u     ; reset switch: ~0.4 kOhm, tau ~3 ns with CR, settled within a 20 ns pulse
XDR  VR RSTD VR AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; dummy, half of XSW: takes back the charge XSW leaves on VR
XDP  VP RSTD VP AVSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u    ; dummy, half of XSW, on the VP side

* ---- end loop: S3 and X through matched PMOS followers (no switch touches S3 or X)
XMFS AVSS S3 FS FS sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; S3 follower, body on its source: ~6 fF of gate on S3
XMFX AVSS X FX FX sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; X follower, equal to XMFS: their mismatch moves the peak only
XBFS FS PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; 1 PB unit = 1 uA
XBFX FX PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; as XBFS

* ---- end loop: track while CKA is low, hold from the CKA edge (before the reset switch closes)
XMSS FS CKN SH AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; track switch on S3's copy
XMSX FX CKN XH AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; equal switch on X's copy: their charge cancels
XCSH SH AVSS cap_cmim w=8u l=8u                                                               ; ~95 fF hold
XCXH XH AVSS cap_cmim w=8u l=8u                                                               ; ~95 fF hold, equal to XCSH
XMAH GA CKA SH AVSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; compare input on the held S3 while CKA is high
XMAX GA CKN XH AVSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u   ; on X while CKA is low: no error is integrated while tracking
XMDS SH CKN SH AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; dummy on SH against XMAX's charge on XH (whole charge, so less than half of XMAX's width)
XMDX XH CKA XH AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; dummy on XH against XMAH's charge on SH, as XMDS

* ---- end loop: transconductor into the hold node VH, on for the whole cycle
XMPA VH GA TL TL sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           ; pair, weak inversion at 0.5 uA: Gm ~ 14 uS
XMPB NMB XH TL TL sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; pair, equal to XMPA
XMTL TL PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; tail, 1 PB unit = 1 uA: also VH's slew limit, 1 V/us
XMNB NMB NMB AVSS AVSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; mirror diode, long: its Vds (~0.6 V) differs from VH's (~1 V)
XMNM VH NMB AVSS AVSS sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; mirror output: VH gets Gm*(XH - SH)
XCH  VH AVSS cap_cmim w=15u l=15u                                                             ; 0.33 pF: gain per cycle ~0.75 with Gm, RS and CR

* ---- end loop: VH to Ir through a degenerated NMOS, and the preset branch (the first cut's 0.5 uA)
XMV  IRG VH VS AVSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; V-to-I, ~70 kOhm of 1/gm under RS
XRS  VS AVSS AVSS rppd w=0.5u l=97u b=9                                                       ; ~500 kOhm: dIr/dVH ~ 1/570 kOhm
XMD1 MD IRG AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; Ir mirror diode, series pair equal to XMI1/XMI2
XMD2 IRG IRG MD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; second unit of the diode
XMVR VHR VHR VSR AVSS sg13_hv_nmos w=8u l=2u ng=4 as=1.76p ad=1.36p ps=10.76u pd=8.68u     ; preset: four XMV as a diode, at four times the current: VHR settles in ~0.2 us after EN
XRSR VSR AVSS AVSS rppd w=2u l=97u b=9                                                        ; XRS/4
XMR1 VHR PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; preset current: two PB units = 2 uA, four times the first cut's Ir of 0.5 uA
XMR2 VHR PBF AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; second unit
XMPS VH FRZ VHR AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; preset switch: VH held at VHR while frozen
XPHR VHR ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down: VHR (and VH) to AVSS
XPIR IRG ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; power-down: Ir mirror off

* ---- FRZ = HDA or ENB or (FRZ and CKA): set while held, cleared at the first CKA low after release
XPF1 FF1 HDA AVDD AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; series stack, wider
XPF2 FF2 ENB FF1 AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; series stack
XPF3 FZN FRZ FF2 AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; parallel pair of the FRZ.CKA term
XPF4 FZN CKA FF2 AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; as XPF3
XNF1 FZN HDA AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNF2 FZN ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parallel pull-down
XNF3 FZN FRZ FF3 AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; series pair of the FRZ.CKA term
XNF4 FF3 CKA AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XNF3
XPFI FRZ FZN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small inverter
XNFI FRZ FZN AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XPFI

* ---- edge delay: DL precharged high while CKA is low, discharged by 2 uA once CKA rises
XPX  DL CKA AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; precharge within the 500 ns low phase
XNX  DL CKA XM AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch of the starved pull-down
XNM  XM NBF AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 2 NB units = 2 uA: sets the delay with CX
XCX  DL AVSS cap_cmim w=4.2u l=4.2u                                                           ; 26.5 fF (+ ~13 fF of gates and junctions): ~32 ns to mid-rail at 2 uA
XPXN XN DL AVDD AVDD sg13_hv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      ; trip detector, PMOS 3x the NMOS: trips near AVDD/2; 1 um long limits the crowbar
XNXN XN DL AVSS AVSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; as XPXN; XN rises once DL falls below ~AVDD/2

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
Cw_fs   FS   AVSS 3f  ; wire-load estimate
Cw_fx   FX   AVSS 3f  ; wire-load estimate
Cw_sh   SH   AVSS 2f  ; wire-load estimate
Cw_xh   XH   AVSS 2f  ; wire-load estimate
Cw_ga   GA   AVSS 2f  ; wire-load estimate
Cw_tl   TL   AVSS 2f  ; wire-load estimate
Cw_nmb  NMB  AVSS 2f  ; wire-load estimate
Cw_vh   VH   AVSS 3f  ; wire-load estimate
Cw_vs   VS   AVSS 5f  ; wire-load estimate: XRS
Cw_irg  IRG  AVSS 3f  ; wire-load estimate
Cw_md   MD   AVSS 1f  ; wire-load estimate
Cw_vhr  VHR  AVSS 2f  ; wire-load estimate
Cw_vsr  VSR  AVSS 5f  ; wire-load estimate: XRSR
Cw_frz  FRZ  AVSS 3f  ; wire-load estimate
Cw_fzn  FZN  AVSS 2f  ; wire-load estimate
Cw_ff1  FF1  AVSS 1f  ; wire-load estimate
Cw_ff2  FF2  AVSS 1f  ; wire-load estimate
Cw_ff3  FF3  AVSS 1f  ; wire-load estimate
.ends empas_ramp
