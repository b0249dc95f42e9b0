blk_quad: triode quad and servo OTA operating point, with bench stand-ins for the clamp and the ramp
* The clamp's I1 copies are bench current sources; the ramp block's pedestal driver (npn13G2
* emitter follower) is stood in by the same kit device with a bench sink and collector source; VR is VP plus a bench offset (the ramp).
* Prints, at I1 = 10 uA (full scale) and 2.2 uA (VOUT - VIN = 0.5 V): VG, the four triode Vds,
* VP, DR, and the output current at the ramp's start and after a 60 mV ramp step.

.param i1 = 10u
.param dvr = 0

VDD avdd 0 {vdd}
VSS avss 0 0
VENA ena 0 {vdd}
VENB enb 0 0

* bias stand-ins: NB from a 5 uA diode, PB from an NB unit, a fixed PCAS
IBIAS avdd nb 5u
XMNB nb nb avss avss sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNP pb nb avss avss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB pb pb avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
VPCAS pcas 0 {vdd-1.4}

* clamp stand-ins: I1 into the servo node, 0.6*I1 into the replica, I1 into the OTA bias
I1X avdd x {i1}
I1R avdd dr {0.6*i1}
I1O avdd ib1 {i1}

* VREF through 10 kOhm with 10 pF
VREF0 vref0 0 0.1
RREF vref0 vref 10k
CREF vref 0 10p

* ramp-block stand-ins: npn13G2 emitter follower on DR (collector held near VP + 0.8 V, as the
* ramp block's collector clamp holds it), emitter sink; VR = VP + dvr
VQC qc 0 1.4
XQ qc dr vp avss npn13G2
IQE vp avss 3u
BVR vr 0 v = v(vp) + dvr

XOTA avdd avss x vref vg ib1 nb ena enb empas_ota
XQUAD avdd avss vg x vr vp dr islope nb pb pcas ena enb s3 empas_quad

* output into the summing node: 0 V ammeter, R_SUM (rppd 20 kOhm), comparator gate, sense current
VAM islope vsum 0
XRSUM vsum avss avss rppd w=1u l=75.8u b=0
XMCMP avss vsum avss avss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
ISENSE avdd vsum 10u

.control
set num_threads=1
op
let io0 = i(vam)
echo "vg_fs = $&v(vg)"
let v8 = 1000*v(x)
let v9 = 1000*v(xquad.sr)
let v10 = 1000*v(xquad.s3)
let v11 = 1000*v(xquad.s4)
echo "vds8_fs_mv = $&v8"
echo "vds9_fs_mv = $&v9"
echo "vds10_fs_mv = $&v10"
echo "vds11_fs_mv = $&v11"
echo "vp_fs = $&v(vp)"
echo "dr_fs = $&v(dr)"
let io0u = 1e6*io0
echo "iout_start_fs_ua = $&io0u"
alterparam dvr = 0.06
reset
op
let io1u = 1e6*i(vam)
let v10 = 1000*v(xquad.s3)
echo "iout_60mv_fs_ua = $&io1u"
let i34 = 2e6*(@n.xquad.xm10a.nsg13_hv_nmos[ids] - @n.xquad.xm11a.nsg13_hv_nmos[ids])
echo "i34_60mv_fs_ua = $&i34"
echo "vds10_60mv_fs_mv = $&v10"
alterparam dvr = 0
alterparam i1 = 2.2u
reset
op
echo "vg_lo = $&v(vg)"
let v8 = 1000*v(x)
let v11 = 1000*v(xquad.s4)
echo "vds8_lo_mv = $&v8"
echo "vds11_lo_mv = $&v11"
let v9 = 1000*v(xquad.sr)
echo "vds9_lo_mv = $&v9"
let ib = 1e9*(0.6*2.2u - @n.xquad.xmr.nsg13_hv_nmos[ids])
echo "dr_err_na = $&ib"
let io0u = 1e6*i(vam)
echo "iout_start_lo_ua = $&io0u"
alterparam dvr = 0.06
reset
op
let io1u = 1e6*i(vam)
let v10 = 1000*v(xquad.s3)
echo "iout_60mv_lo_ua = $&io1u"
let i34 = 2e6*(@n.xquad.xm10a.nsg13_hv_nmos[ids] - @n.xquad.xm11a.nsg13_hv_nmos[ids])
echo "i34_60mv_lo_ua = $&i34"
echo "vds10_60mv_lo_mv = $&v10"
.endc
.end
