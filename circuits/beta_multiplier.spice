.subckt beta_multiplier vdd vss trim0 trim1 trim2 trim3 pgate ngate pd

* PMOS MIRROR
* XMP2 (4u/3u) has the W/L of each Ms unit in cascode_bias (5u/3.75u), which sets Ms's current. They
* are drawn in the same orientation and finger direction, but they are not the same device.
* XMP1C is a wide self-cascode under XMP1. It holds the drain of XMP1 near 0.1 V of drop, which
* removes most of the supply term that XMP1's output conductance would put on the current.
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1 pa pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP1C na pgate pa vdd sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* NMOS CASCODES
* The sg13_lv NMOS keeps 20 to 40%/V of output conductance even at l=16u, so XM2 needs a cascode.
* XM4 is four units against one in XM3, which drops its gate-source voltage by about 40 mV and
* leaves XM2 at least 0.17 V of drain-source voltage at every corner.
XM3 na na ngate vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4_0 pgate na x2 vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4_1 pgate na x2 vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4_2 pgate na x2 vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4_3 pgate na x2 vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CONSTANT-GM PAIR, K = 8
* W/L of 4 puts both in weak to moderate inversion at 2.5 uA, where the current follows the
* resistor almost alone and the MOS corners move it by under 1%.
XM1 ngate ngate vss vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_0 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_1 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_2 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_3 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_4 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_5 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_6 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM2_7 x2 ngate src vss sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* SOURCE RESISTOR
* 21.7 kOhm fixed plus binary segments of 673 Ohm, so the current moves by 2.4 to 3.5% a code.
* Lengths allow for the 69 Ohm that the rppd model adds at the ends.
XR0 src r0 vss rppd w=1u l=84.167u b=0
XRT0 r0 r1 vss rppd w=1u l=2.350u b=0
XRT1 r1 r2 vss rppd w=1u l=4.969u b=0
XRT2 r2 r3 vss rppd w=1u l=10.206u b=0
XRT3 r3 vss vss rppd w=1u l=20.681u b=0

* TRIM SWITCHES
* Switch widths fall by half as the segment doubles. The on-resistances then add up in binary
* like the segments, and the code stays linear in resistance at every corner.
XMT0 r0 trim0_n r1 vss sg13_lv_nmos w=64u l=0.13u ad=21.76p as=21.76p pd=128.7u ps=128.7u
XMT1 r1 trim1_n r2 vss sg13_lv_nmos w=32u l=0.13u ad=10.88p as=10.88p pd=64.68u ps=64.68u
XMT2 r2 trim2_n r3 vss sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMT3 r3 trim3_n vss vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* TRIM INVERTERS
XMIN0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ANTI-ALIAS CAPACITOR
* 9.6 pF against the diode's 1/gm of about 30 kOhm, near 0.5 MHz. It returns to vdd so that
* pgate follows a fast supply step and the mirror stays off until the start-up acts.
XCF0 pgate vdd cap_cmim w=40u l=80u ; two units, each within MIM.g
XCF1 pgate vdd cap_cmim w=40u l=80u

* POWER-DOWN
* In pd the sequencer closes the bypass gate, so XMPU pulls the hold capacitor up with pgate.
XMPDN pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPDP pd_n pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMPU pgate pd_n vdd vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 70 pF to vdd in about 5 us, 0.4 nA off-state leak at ff_hot
* The sg13_lv NMOS leaks 4 to 15 nA at ff_hot almost whatever its size, and one switch on ngate
* moved the current by 0.3%. A stack of two long devices leaks about 1 nA.
XMPD0 ngate pd npd vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPD1 npd pd vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends beta_multiplier
