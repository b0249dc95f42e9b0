* empas_tb.inc: the bench around the macro (architecture section 5), shared by the transistor decks.
* Each deck defines the ideal source outputs vout_s, vin_s, en_s, clk_s, hold_s (and the sense
* current where it has one), and instantiates the macro XDUT on the nets avdd 0 dvdd vout vin ibias vref clk en
* islope hold; this file adds the sources' impedances, the bias source, VREF and the load.
* Currents into the pins: -i(vdd) (AVDD), -i(vdvdd) (DVDD), -i(vvout), -i(vvin), i(vaib) (IBIAS);
* the bias source has its own supply VDDB, so -i(vdd) is the macro's AVDD current alone. The output
* current ISLOPE, positive out of the macro, is i(vam).

VDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* VIN and VOUT through 1 Ohm; CLK, EN and HOLD through 50 Ohm (their 2 ns edges are in the decks)
RVOUT vout_s vout 1
RVIN vin_s vin 1
REN en_s en 50
RCLK clk_s clk 50
RHOLD hold_s hold 50

* IBIAS: 5 uA (ibias_a) pushed into the pin from AVDD with 10 MOhm across the source, switched by
* EN like the chip's bias generator
.param ibias_a = 5u
.param vref_v = 0.1
VDDB avddb 0 {vdd}
BIB avddb ibx i = {ibias_a}*min(max(v(en_s)/{dvdd}, 0), 1)
RIB avddb ibx 10meg
VAIB ibx ibias 0

* VREF 0.1 V (vref_v) through 10 kOhm with 10 pF
VREF0 vref_s 0 {vref_v}
RREF vref_s vref 10k
CREF vref 0 10p

* load: ISLOPE into the summing node: R_SUM = 20 kOhm rppd to AVSS, the comparator's input gate
* (hv NMOS 20/1 um) and, where a deck has one, its sense current into the node (most decks run
* with none, the worst case for the output's compliance near 0 V)
VAM islope vsum 0
XRSUM vsum 0 0 rppd w=1u l=75.8u b=0
XMCMP 0 vsum 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
