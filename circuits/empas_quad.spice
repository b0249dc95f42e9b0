* empas_quad: triode quad, followers, difference mirror and output
.subckt empas_quad AVDD AVSS VG X VR VP DR ISLOPE NB PB PCAS ENA ENB S3 HDB

* ---- triode quad, one gate VG
XM8A X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 1 of 10: ten units keep VG below the OTA's ceiling at ss_hot full scale
XM8B X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 2 of 10
XM8C X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 3 of 10
XM8D X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 4 of 10
XM8E X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 5 of 10
XM8F X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 6 of 10
XM8G X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 7 of 10
XM8H X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 8 of 10
XM8I X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 9 of 10
XM8J X   VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; servo device, unit 10 of 10
XMXS X   NB AVSS AVSS sg13_hv_nmos w=2u l=120u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; ~60 nA sink on X, twice the clamp's start-up current: at the clamp point the servo rests with VG low instead of limit-cycling; above it a constant 0.6% of full-scale I1, which the best-fit line takes
XM9A SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica at 0.6 I1, unit 1 of 10: its Vds is the pedestal, 0.6 VREF at M8's density
XM9B SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 2 of 10
XM9C SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 3 of 10
XM9D SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 4 of 10
XM9E SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 5 of 10
XM9F SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 6 of 10
XM9G SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 7 of 10
XM9H SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 8 of 10
XM9I SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 9 of 10
XM9J SR  VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; replica, unit 10 of 10
XM10A S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 1 of 8: 0.8 I1 at Vds = VREF
XM10B S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 2 of 8
XM10C S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 3 of 8
XM10D S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 4 of 8
XM10E S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 5 of 8
XM10F S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 6 of 8
XM10G S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 7 of 8
XM10H S3 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ramp branch, unit 8 of 8
XM11A S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 1 of 8: 0.48 I1 at the pedestal
XM11B S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 2 of 8
XM11C S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 3 of 8
XM11D S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 4 of 8
XM11E S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 5 of 8
XM11F S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 6 of 8
XM11G S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 7 of 8
XM11H S4 VG AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pedestal branch, unit 8 of 8
XQDM1 AVSS AVSS AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; end dummies of the two triode rows, off
XQDM2 AVSS AVSS AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; dummy
XQDM3 AVSS AVSS AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; dummy
XQDM4 AVSS AVSS AVSS AVSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; dummy

* ---- followers and the replica follower
XM12 D3  VR S3 AVSS sg13_hv_nmos w=200u l=2u ng=20 as=68p ad=38p ps=414u pd=207.6u   ; ramp follower, I3 = 0.48 to 0.8 I1: weak to moderate inversion up to full scale; 400 um2 for a small Vgs offset
XM13 D4C VP S4 AVSS sg13_hv_nmos w=200u l=2u ng=20 as=68p ad=38p ps=414u pd=207.6u   ; pedestal follower, I4 = 0.48 I1, equal to M12
XMR  DR  VP SR AVSS sg13_hv_nmos w=250u l=2u ng=25 as=85p ad=47.5p ps=517u pd=259.5u   ; replica follower: 1.25x M13 at 1.25x its current (same density)

* ---- followers' cascodes and their bias
XMC3 D   VCN D3  AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; M12's cascode, up to 9 uA: keeps D3's junction and most of the reset kick off D
XMC4 D4  VCN D4C AVSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; M13's cascode, same density
XPVC VCN PB  AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1 uA PB unit for the cascode bias
XNV1 VCN VCN VCM AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; two NB-unit diodes: VCN ~ 1.8 V, followers' drains near 1.1 V like the replica follower's
XNV2 VCM VCM AVSS AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; lower diode

* ---- keep-alive sinks
XKA3 S3 NBW AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ~20 nA keep-alive: at the clamp point S3 would float up and cut M12 off
XKA4 S4 NBW AVSS AVSS sg13_hv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; ~20 nA, equal to XKA3: the two cancel in I3 - I4

* ---- I4 copies and the difference diode
XP4  P4C D4  AVDD AVDD sg13_hv_pmos w=16u l=8u ng=8 as=3.12p ad=2.72p ps=24u pd=18.72u   ; I4 diode, eight 2/8 um fingers of I4/8: long and near strong inversion, so its copies match to ~0.5%
XP4C D4  PCAS P4C AVDD sg13_hv_pmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; its cascode: equal Vsd in the I4 copies
XP4M P4D D4  AVDD AVDD sg13_hv_pmos w=10u l=8u ng=5 as=2.04p ad=2.04p ps=14.04u pd=14.04u   ; 5 I4/8 onto D: five of the diode's eight fingers, so PD keeps 3 I4/8 at the ramp's start
XP4MC D  PCAS P4D AVDD sg13_hv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u   ; its cascode, at XP4C's density
XP4N P4E D4  AVDD AVDD sg13_hv_pmos w=16u l=8u ng=8 as=3.12p ad=2.72p ps=24u pd=18.72u   ; I4 copy for the output's removal, as XP4
XP4DL P4D D4 P4D AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.39p ad=0.39p ps=2.78u pd=2.78u   ; end dummy finger of the I4 mirror's array (shared gate D4, both sides on one net)
XP4DR AVDD D4 AVDD AVDD sg13_hv_pmos w=2u l=8u ng=1 as=0.39p ad=0.39p ps=2.78u pd=2.78u   ; end dummy finger at the other end
XP4NC NT PCAS P4E AVDD sg13_hv_pmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; its cascode
XN4C NT  NT  N4   AVSS sg13_hv_nmos w=8u l=1u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; cascode diode over XN4: NT biases the removal's cascodes, so XNO and XNK see about XN4's Vds
XN4  N4  N4  AVSS AVSS sg13_hv_nmos w=8u l=8u ng=4 as=1.76p ad=1.36p ps=12.4u pd=8.16u   ; I4 diode, four 2/8 um fingers of I4/4: long, near strong inversion, ~1% matching of the removal
XPD  PDC D   AVDD AVDD sg13_hv_pmos w=4u l=0.45u ng=4 as=0.86p ad=0.76p ps=7.72u pd=5.52u   ; difference diode, four 1/0.45 um fingers, 3 I4/8 (0.18 I1) to I3 - 5 I4/8: narrow, short fingers keep D's capacitance (mostly PO's gate and its overlap to PO) small, so D settles after the reset
XPC  D   PCAS PDC AVDD sg13_hv_pmos w=4u l=1u ng=2 as=0.96p ad=0.76p ps=6.76u pd=4.76u   ; its cascode: PD's Vsd near PO's (gate at PCAS)

* ---- NBW bias line
XPBW NBW PB  AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 1 uA PB unit
XNBW NBW NBW AVSS AVSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; NBW diode: 0.1 uA per um of width

* ---- output
XPO  PO  D   AVDD AVDD sg13_hv_pmos w=55u l=0.45u ng=55 as=10.5p ad=10.5p ps=77u pd=77u   ; M = 13.75: 55 fingers against PD's 4, for unit matching; 1 um wide, half the overlap on D of 2 um fingers
XPODL AVDD D AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u   ; end dummy finger of the output mirror's array (shared gate D)
XPODR PO D PO AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u   ; end dummy finger at the other end, both sides on PO
XPOC ISLOPE PG PO AVDD sg13_hv_pmos w=16u l=0.5u ng=8 as=3.24p ad=3.04p ps=20u pd=19.04u   ; output cascode, 8 x 2/0.5 um, the only device on ISLOPE: a third of the gate on PO of 25 x 2/1 um, so PO follows the ramp's start sooner; saturated for VSUM from 0 to ~1.7 V at AVDD 3.0 V; gate PG: PCAS once released, its own source while held
XNOC PO  NT  NO   AVSS sg13_hv_nmos w=12u l=1u ng=6 as=2.48p ad=2.28p ps=16.28u pd=14.28u   ; removal's cascode, 6 x 2/1 um for up to ~30 uA at full scale; XNO at XN4's Vds (without it the removal ran 18% high)
XNO  NO  N4  AVSS AVSS sg13_hv_nmos w=30u l=8u ng=15 as=5.96p ad=5.58p ps=41.96u pd=39.28u   ; removal at PO: 15 fingers of I4/4; with XNK's one the removal is 4 I4 against XPO's 13.75 x 3 I4/8 = 5.16 I4 at the ramp's start, which leaves the cascode a start current of ~1.16 I4 (~15% of the peak at every I1): the output mirror's mismatch moves the start by ~6% of the peak (1 sigma) at low current, and a start near zero engages the dump and bends the ramp's first half (with sixteen fingers, 0.91 I4, a draw 2.2 sigma low at ff_cold started at 1.5% of the peak and bent the ramp by 3.3%)
XNDL NKS N4 NKS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.39p ad=0.39p ps=2.78u pd=2.78u   ; end dummy finger of the removal mirror's array (shared gate N4), both sides on NKS
XNDR NO N4 NO AVSS sg13_hv_nmos w=4u l=8u ng=2 as=0.78p ad=0.39p ps=5.56u pd=2.78u   ; two end dummy fingers at the other end, both sides on NO: the sixteenth finger's place and the end
XNKC DK  NT  NKS  AVSS sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; dump sink's cascode, one 2/1 um finger at XN4C's density: small, for DK's capacitance
XNK  NKS N4  AVSS AVSS sg13_hv_nmos w=2u l=8u ng=1 as=0.39p ad=0.39p ps=2.78u pd=2.78u   ; dump sink, one finger: I4/4. With the start current it holds PO down to 0.91 I4 (~12% of the peak) of negative mismatch, and it is small enough that XPK, which takes about half of PO's current while both it and XPOC are saturated, delivers it at the ramp's start: the output starts with the dump released (with four fingers the release came up to 300 ns into the ramp at ff_cold, a kink in the ramp)
XPK  DK  PCAS PO PO sg13_hv_pmos w=4u l=1u ng=2 as=0.96p ad=0.76p ps=6.76u pd=4.76u   ; dump device: body on its source, so its threshold is below XPOC's; while PO's net current is below I4 it takes nearly all of it and holds PO; small, for PO's capacitance

* ---- output hold (HDB low while HOLD holds the ramp, HDL its local inverse): XPOC off and PO's
* ---- current into its twin XPH to AVSS, at XPOC's gate voltage, so PO stays where it runs; at
* ---- the release only the two gates move
XPH  AVSS PH PO AVDD sg13_hv_pmos w=16u l=0.5u ng=8 as=3.04p ad=3.64p ps=19.04u pd=23.64u   ; dump, XPOC's twin (8 x 2/0.5 um, body on AVDD): on PCAS it carries PO's current at XPOC's Vsg, so PO holds its operating voltage (half the fingers put PO 24 to 36 mV higher while held); AVSS at the ends, PO's four inner contacts as XPOC's
XHG1 PG  HDB PO   AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; held: XPOC's gate on its own source, off whatever PO does at wake-up; smallest, its junction is on PO
XHG2 PG  HDL PCAS AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; released: XPOC's gate on PCAS; PG brings PCAS the charge of its fall from PO (+49 mV on PCAS at tt, drawn, 20 ns later still +35 mV), which XHGD takes back
XHGD PCAS HDL PCAS AVDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; dummy switch on PCAS alone: its channel forms from PCAS as HDL falls, at the edge that joins PG to PCAS, and takes back about PG's charge
XHD1 PH  HDL AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; released: the dump's gate to AVDD, off
XHD2 PH  HDB PCAS AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; held: the dump's gate on PCAS
XHIP HDL HDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; HDL = not HDB, local: HDA bounces ~60 mV at each clock edge through the ramp block's reset gate, and through XHG2 it reached ISLOPE (0.1 uA for 1 ns at the clamp point); HDL lags HDB by the inverter, so XHG1 and XHD2 open before XHG2 and XHD1 close
XHIN HDL HDB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as XHIP

* ---- wake-up boost of the followers while HOLD holds the ramp (HDL high): ~0.8 uA more
* ---- through each, so the I4 mirror's gate D4 and the removal's gate N4 settle at I4 plus the
* ---- boost within the hold at the lowest I1; off once HOLD falls, and both settle from nearby
XBS3 S3 HDL BS3 AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch on S3, smallest: off, it leaves S3 ~1 fF (at the sink's foot the sink's channel, on, hung its 80 um2 gate on S3 and slowed the ramp's start)
XBN3 BS3 NBW AVSS AVSS sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; twice the NBW diode, in triode at S3 (~60 mV): ~0.8 uA; on the quad's own NBW, not NB, which biases the front end: HDL's edge at the release, coupled into NB, rang I1 by 5 to 8%
XBS4 S4 HDL BS4 AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; as XBS3
XBN4 BS4 NBW AVSS AVSS sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u   ; as XBN3

* ---- power-down
XSW1 D4 ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; I4 mirror off
XSW2 D ENA AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; output mirror off
XSW8  PDC ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; node between two off PMOS: at AVDD
XSW9  PO  ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW10 P4C ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW11 P4D ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW12 P4E ENA AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW8
XSW13 D3  ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; node between two off NMOS: at AVSS
XSW14 D4C ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW15 DK  ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW6 VCN ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; cascode bias to AVSS
XSW7 N4 ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; removal off
XSW16 NT ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; removal cascodes off
XSW17 NO ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW18 NKS ENB AVSS AVSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; as XSW13
XSW5 NBW ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; NBW to AVSS
XSW4 DR ENB AVSS AVSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; npn base to AVSS

.ends empas_quad
