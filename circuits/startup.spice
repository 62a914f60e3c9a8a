.subckt startup vdd vss pgate ngate bias_ok

* KICK
* k stays low while the mirror is off, and XMK then draws current from the pgate diode into
* ngate. XMC2 lifts k once the mirror carries a few hundred nA, which opens XMK for good.
* The XML2 stack is a leak of tens of nA, under the XMC2 copy at every corner.
XMC2 k pgate vdd vdd sg13_lv_pmos w=2u l=3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XML20 k pgate xml2_1 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XML21 xml2_1 pgate xml2_2 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XML22 xml2_2 pgate xml2_3 vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XML23 xml2_3 pgate vss vss sg13_lv_nmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMK ngate k pgate vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCK vss k vss vss sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; gate capacitor, holds k low on a fast ramp where the leak alone is too slow

* LOOP RUNNING
* While the kick holds pgate down, k can rise before ngate does. XMT sees ngate itself, and
* run only goes high once the NMOS side carries current.
XMRP0 u vss xmrp_1 vdd sg13_lv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP1 xmrp_1 vss xmrp_2 vdd sg13_lv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP2 xmrp_2 vss xmrp_3 vdd sg13_lv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP3 xmrp_3 vss vdd vdd sg13_lv_pmos w=0.15u l=40u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMT u ngate vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRI run u vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRJ run u vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* SUPPLY COMPARATOR
* w2 falls once pgate, at vdd less the mirror's Vsg, can drive XMQ above the XMC4 copy of
* about 0.15 uA. The trip is then Vsg plus an NMOS Vgs, 0.77 to 0.97 V over the corners,
* which follows the reference's own headroom. XMW holds w2 high until run is high.
XMC4 w2 pgate vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQ w2 pgate vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMW w2 run vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT LOGIC
* The first stage is long to limit its crowbar current while w2 moves with the supply.
XMI1N vok w2 vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMI1P vok w2 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMA1 nand k na1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMA2 na1 vok vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMA3 nand k vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMA4 nand vok vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMI2N bias_ok nand vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMI2P bias_ok nand vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends startup
