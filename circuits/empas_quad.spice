* empas_quad: the triode quad M8..M11 on one gate VG, the ramp, pedestal and replica followers,
* and the output difference mirror, whose diode carries I3 - I4/2 (no mirror runs to zero, R5).
*
*   M8   (5 units) drain X held at VREF by the servo OTA while it carries I1 (from the clamp): R = VREF/I1
*   M9   (5 units) replica triode under the replica follower MR, which carries 0.6*I1 (I1R into DR): its
*        source sits at 0.6*VREF = 60 mV whatever the overdrive, and the ramp block's npn13G2
*        follower (base DR, emitter VP) closes the loop that sets VP = the gate level for it (R4)
*   M10  (2 units) degenerates the ramp follower M12 (gate VR): I3 rises from 0.24*I1 to ~0.4*I1
*   M11  (2 units) degenerates the pedestal follower M13 (gate VP): I4 = 0.24*I1, equal to I3 at reset
*   ISLOPE = M*(I3 - I4/2) - M*I4/2, M = 25: the difference mirror never runs to zero (R5)
*
* Ports: AVDD AVSS VG X VR VP DR ISLOPE NB PB PCAS ENA ENB S3
.subckt empas_quad AVDD AVSS VG X VR VP DR ISLOPE NB PB PCAS ENA ENB S3

* ---- triode quad from one unit, hv NMOS 1/10 um: M8 and M9 are five units in parallel (5/10 um,
* ---- architecture section 3), M10 and M11 two units each, so the ramp and pedestal branches run
* ---- at 0.4*I1 and their followers stay in weak inversion up to full scale: their Vgs change over
* ---- the ramp is then nUT*ln(ratio), the same at every I1 (R6). Long L keeps every unit in
* ---- triode (Vov 0.2 to 2 V over I1 = 0.9 to 10 uA, Vds <= 0.1 V) and matches well.
XM8A X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 1 of 10, drain at VREF
XM8B X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 2 of 10
XM8C X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 3 of 10
XM8D X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 4 of 10
XM8E X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 5 of 10
XM8F X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 6 of 10
XM8G X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 7 of 10
XM8H X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 8 of 10
XM8I X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 9 of 10
XM8J X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 10 of 10
XMXS X   NB AVSS AVSS sg13_hv_nmos w=2u l=120u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; ~60 nA sink on the servo node, twice the clamp's start-up current: at and below the clamp point it pulls X to AVSS, the servo rests with VG at AVSS and the quad off instead of limit-cycling in weak inversion; above it, a constant 0.6% of full-scale I1 off every point, which the best-fit line takes
XM9A SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 1 of 10
XM9B SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 2 of 10
XM9C SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 3 of 10
XM9D SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 4 of 10
XM9E SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 5 of 10
XM9F SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 6 of 10
XM9G SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 7 of 10
XM9H SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 8 of 10
XM9I SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 9 of 10
XM9J SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica of M11 at 2.5x, unit 10 of 10
XM10A S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 1 of 8: R = 1.25*VREF/I1
XM10B S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 2 of 8
XM10C S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 3 of 8
XM10D S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 4 of 8
XM10E S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 5 of 8
XM10F S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 6 of 8
XM10G S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 7 of 8
XM10H S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 8 of 8
XM11A S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 1 of 8
XM11B S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 2 of 8
XM11C S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 3 of 8
XM11D S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 4 of 8
XM11E S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 5 of 8
XM11F S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 6 of 8
XM11G S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 7 of 8
XM11H S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 8 of 8

* ---- followers: 200/2 um, weak inversion at <= 4 uA (I_spec ~ 40 uA); large area for
* ---- matching (an M12/M13 offset appears as an ISLOPE offset proportional to I1, not a slope error)
XM12 D3  VR S3 AVSS sg13_hv_nmos w=200u l=2u ng=20 as=68p ad=38p ps=414u pd=207.6u   ; ramp follower, I3 = 0.24 to 0.4*I1
XM13 D4C VP S4 AVSS sg13_hv_nmos w=200u l=2u ng=20 as=68p ad=38p ps=414u pd=207.6u   ; pedestal follower, I4 = 0.24*I1
XMR  DR  VP SR AVSS sg13_hv_nmos w=250u l=2u ng=25 as=85p ad=47.5p ps=517u pd=259.5u   ; replica follower: 1.25x M13 at 1.25x its current (same density)
XCDR DR AVSS cap_cmim w=36u l=36u   ; ~2 pF: dominant pole of the replica loop, below the npn follower's pole at VP; charged by 0.6*I1 at wake-up

* ---- cascodes on the two followers' drains: they keep the ramp's reset step, coupled through
* ---- M12's gate-drain overlap, off the mirror node D, take M12's large drain junction off it, and
* ---- set the followers' drains near 1.1 V, close to the replica follower's (DR ~ VP + 0.75 V)
XMC3 D   VCN D3  AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; M12's cascode, 2.4 to 4 uA
XMC4 D4  VCN D4C AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; M13's cascode, same density
XPVC VCN PB  AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1 uA PB unit for the cascode bias
XNV1 VCN VCN VCM AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two NB-unit diodes: VCN ~ 1.8 V
XNV2 VCM VCM AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; lower diode

* ---- equal keep-alive sinks on the followers' sources: at and below the clamp point (I1 ~ 0,
* ---- VG low) M10 and M11 are off and S3, S4 would float up and cut the followers off, so the
* ---- reset step on VR would couple through M12 into a floating D3 and kick the output; the two
* ---- sinks cancel in I3 - I4
XKA3 S3 NBW AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ~20 nA
XKA4 S4 NBW AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ~20 nA, equal to XKA3

* ---- difference mirror: half of I4 is copied onto node D where M12 draws I3, so the diode PD
* ---- carries I3 - I4/2: at least I4/2 (never zero, R5), and every term goes to zero with I1, so
* ---- no mismatch of a fixed standing current shows at the clamp point
XP4  P4C D4  AVDD AVDD sg13_hv_pmos w=16u l=8u ng=4 as=3.52p ad=2.72p ps=21.52u pd=14.72u   ; I4 diode, four 4/8 um fingers of I4/4: long and near strong inversion at every I1 (Vov 0.2 to 0.5 V), so its copies match to ~0.5%; this path is static but for the reset kicks
XP4C D4  PCAS P4C AVDD sg13_hv_pmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; its cascode: equal Vsd in the I4 copies
XP4M P4D D4  AVDD AVDD sg13_hv_pmos w=12u l=8u ng=3 as=2.72p ad=2.72p ps=16.72u pd=12.72u   ; 3 I4/4 onto D: three of the diode's four fingers
XP4MC D  PCAS P4D AVDD sg13_hv_pmos w=6u l=1u ng=3 as=1.36p ad=1.36p ps=9.36u pd=6.72u   ; its cascode, at XP4C's density
XP4N P4E D4  AVDD AVDD sg13_hv_pmos w=16u l=8u ng=4 as=3.52p ad=2.72p ps=21.52u pd=14.72u   ; I4 copy for the output's removal
XP4NC NT PCAS P4E AVDD sg13_hv_pmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; its cascode
XN4C NT  NT  N4   AVSS sg13_hv_nmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; cascode diode over XN4: NT sets the removal's cascodes, so XNO and XNK see about XN4's Vds
XN4  N4  N4  AVSS AVSS sg13_hv_nmos w=8u l=8u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; I4 diode, four 2/8 um fingers of I4/4: long, near strong inversion, for ~1% matching of the removal
XPD  PDC D   AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=2 as=0.96p ad=0.76p ps=6.76u pd=4.76u   ; difference diode, two 2/0.5 um fingers, 3 I4/4 (~0.12 I1) to ~I3 - 3 I4/4; short: the gate node D is small and settles in ~20 ns at I1 = 2 uA
XPC  D   PCAS PDC AVDD sg13_hv_pmos w=4u l=1u ng=2 as=0.96p ad=0.76p ps=6.76u pd=4.76u   ; cascode: PD's Vsd equals PO's (wide-swing, gate at PCAS)

* ---- low-density NMOS bias line NBW for the followers' keep-alive sinks: a 1 uA PB unit into a
* ---- 10/4 um diode
XPBW NBW PB  AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1 uA PB unit
XNBW NBW NBW AVSS AVSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; NBW diode: 0.1 uA per um of width

* ---- output: x25 copy of the difference diode into PO, the cascode's source; 25 x I4/2 leaves PO
* ---- through the removal sink and the dump path, so no device sinks current from ISLOPE
XPO  PO  D   AVDD AVDD sg13_hv_pmos w=50u l=0.5u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u   ; M = 12.5: 25 fingers against PD's 2, for unit matching
XPOC ISLOPE PCAS PO AVDD sg13_hv_pmos w=50u l=1u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u   ; output cascode (25 x PC, 2 um fingers), the only device on ISLOPE: compliance to 1.75 V at AVDD 3.0 V
XNOC PO  NT  NO   AVSS sg13_hv_nmos w=4u l=1u ng=2 as=0.96p ad=0.76p ps=6.76u pd=4.76u   ; removal's cascode: narrow, to keep PO's capacitance small; without a cascode XNO's Vds (~1.7 V against XN4's 0.6 V) raised the removal by 18%
XNO  NO  N4  AVSS AVSS sg13_hv_nmos w=14u l=8u ng=7 as=3.12p ad=2.72p ps=18.92u pd=14.72u   ; removal sink at PO: 7 fingers of I4/4; with the dump.s 4 the removal is 2.75 I4 against the 3.125 I4 that PO carries at the ramp.s start, so the output cascode starts each cycle at 3 I4/8 (4.5% of the peak) and follows the ramp at once
XNKC DK  NT  NKS  AVSS sg13_hv_nmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; dump sink's cascode, as XN4C
XNK  NKS N4  AVSS AVSS sg13_hv_nmos w=8u l=8u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; dump sink, four fingers: I4, the depth of negative mismatch that PO is held against
XPK  DK  PCAS PO PO sg13_hv_pmos w=4u l=1u ng=2 as=0.96p ad=0.76p ps=6.76u pd=4.76u   ; dump device: body on its source, so its threshold sits below XPOC's (body on AVDD): while PO's net current is below XNK's I4 it takes nearly all of it and holds PO; above, XNK limits it and XPOC carries the rest; small, for PO's capacitance
* ---- power-down: mirror gates to AVDD (PMOS switches, on when ENA is low)
XSW1 D4 ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; I4 mirror off
XSW2 D ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; output mirror off
XSW8  PDC ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; nodes between two off PMOS: defined at AVDD
XSW9  PO  ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW10 P4C ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW11 P4D ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW12 P4E ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW13 D3  ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; nodes between two off NMOS: defined at AVSS
XSW14 D4C ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW15 DK  ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW6 VCN ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; cascode bias to AVSS
XSW7 N4 ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; output sink off
XSW16 NT ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; its cascodes off
XSW17 NO ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW18 NKS ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW5 NBW ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NBW to AVSS
XSW4 DR ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; npn base to AVSS

* ---- wire-load estimates (schematic, until drawn)
Cw_x X AVSS 20f ; wire-load estimate (kept short: M8's drain node <= 0.15 pF, R3)
Cw_sr SR AVSS 5f ; wire-load estimate
Cw_s3 S3 AVSS 5f ; wire-load estimate
Cw_s4 S4 AVSS 5f ; wire-load estimate
Cw_d D AVSS 20f ; wire-load estimate
Cw_d3 D3 AVSS 5f ; wire-load estimate
Cw_d4c D4C AVSS 5f ; wire-load estimate
Cw_vcn VCN AVSS 5f ; wire-load estimate
Cw_vcm VCM AVSS 2f ; wire-load estimate
Cw_d4 D4 AVSS 10f ; wire-load estimate
Cw_po PO AVSS 10f ; wire-load estimate
Cw_pdc PDC AVSS 5f ; wire-load estimate
Cw_p4c P4C AVSS 3f ; wire-load estimate
Cw_p4d P4D AVSS 3f ; wire-load estimate
Cw_p4e P4E AVSS 3f ; wire-load estimate
Cw_n4 N4 AVSS 5f ; wire-load estimate
Cw_dk DK AVSS 3f ; wire-load estimate
Cw_nt NT AVSS 5f ; wire-load estimate
Cw_no NO AVSS 5f ; wire-load estimate
Cw_nks NKS AVSS 2f ; wire-load estimate
Cw_nbw NBW AVSS 10f ; wire-load estimate
.ends empas_quad
