.subckt cascode_bias vdd vss pgate pgate_hold vbn vcn range0 range1 pd

* MS SOURCE ON THE HOLD NODE
* Four units at the W/L of the reference's mirror unit give four times its 2.5 uA. Their flicker noise
* is the largest part of the refresh-mode floor and falls with gate area, while their gate leakage
* into the hold node rises with it. 5u/3.75u (75 um2 in all) leaves 0.47 mV of hold offset at ff_hot
* against the 0.6 mV budget. Ms carries its 10 uA at every range, and the range acts only below vbn.
XMS0 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS1 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS2 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS3 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* WIDE-SWING DIODE
* Sixteen output units, of which 2, 4, 8 or 16 carry Ms's current, so each output sinks 20, 10, 5 or
* 2.5 uA. XMC copies the output cascode and holds y at the outputs' source voltage.
XMC vbn vcn y vss sg13_lv_nmos w=48u l=3u ad=16.32p as=16.32p pd=96.68u ps=96.68u

* Units in use at every range
XMD0 y vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD1 y vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* Units of groups b (all but 11b), c (0xb) and d (00b)
XMD2 drain_b gate_b vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD3 drain_b gate_b vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD4 drain_c gate_c vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD5 drain_c gate_c vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD6 drain_c gate_c vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD7 drain_c gate_c vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD8 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD9 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD10 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD11 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD12 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD13 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD14 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD15 drain_d gate_d vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* UNIT SWITCHES
* A unit at Vgs = 0 still sinks 14 nA at ff_hot, so a group out of use is cut from y as well as
* turned off. Its drains are pulled to vdd, which feeds that leakage and leaves the y switch with a
* negative Vgs. The gate switch carries no DC current and so cannot move the ratio, and the y
* switch, wide and short, drops under 1 mV at 5 uA.
XGB vbn en_b gate_b vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; in series with two units' gates at 10b, wide so that its thermal noise stays near 1% of the floor's
XLB gate_b en_b_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the gates at vss
XWB y en_b drain_b vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; on-resistance near 200 Ohm at ss_cold
XUB drain_b en_b vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, so that it leaks into the units in use no more than 0.1 nA

XGC vbn en_c gate_c vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; out of use at 10b, small so that it leaks under 1 nA from vbn at ff_hot
XLC gate_c en_c_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XLB
XWC y en_c drain_c vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; as XWB
XUC drain_c en_c vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XUB

XGD vbn en_d gate_d vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XGC
XLD gate_d en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XLB
XWD y en_d drain_d vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; as XWB
XUD drain_d en_d vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XUB

* CASCODE GATE BRANCH
* One mirror unit on the unfiltered pgate, 2.5 uA. The long, narrow diode runs at a high
* overdrive, and vcn stays within 0.51 to 0.53 V over the corners at 10b. Less the cascodes' Vgs,
* that leaves the unit devices 0.25 V (ss_cold) to 0.35 V (ff_hot) of drain voltage. The diode's
* current density follows the output current, so vcn moves with the cascodes' Vgs and the units'
* saturation voltage: 0.35, 0.42, 0.51 and 0.63 V at tt from 00b to 11b.
XMV1 vcn_diode pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMV vcn_diode vcn_diode vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Branch units of the other ranges
* A node left floating behind an open switch stopped the start-up at ss_cold with a time step too
* small, so every unit out of use has its drain or gate held. XMV2 is cut at its drain, where it
* rests at vdd, and the diode units at the gate, so no switch carries their current.
XMV2 drain_v2 pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; doubles the current at 11b
XSV2 drain_v2 en_b vcn_diode vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; wide, so that XMV2 keeps 0.4 V of Vsd at ss_cold
XMV3 vcn_diode gate_v3 vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; doubles the diode at 0xb
XMV4 vcn_diode gate_v4 vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; with XMV5, doubles it again at 00b
XMV5 vcn_diode gate_v4 vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XGV3 vcn_diode en_c gate_v3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate only, no DC current
XLV3 gate_v3 en_c_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XGV4 vcn_diode en_d gate_v4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLV4 gate_v4 en_d_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* VCN FILTER
* pgate carries the input switch's edge at every refresh, and XMV1 passes it on. Straight onto
* the cascodes' gates it reached the outputs as a spike of up to 0.6% through their Cgd. About
* 100 kOhm into the 2.4 pF and the cascode gates slows that edge to a time constant near 0.7 us,
* and the spur at ff_hot fell from 0.62% to 0.02%.
XRV vcn_diode vcn vss rppd w=0.5u l=48u b=3
XCV vcn vss cap_cmim w=40u l=40u

* POWER-DOWN
* In pd, Ms and XMV1 are off, but at ff_hot their leakage held vbn at 35 mV, which doubled the
* outputs' leakage. One long device pulls each of vbn and vcn to vss. Off, it leaks about 5 nA at
* ff_hot, as a stack of two would, and a stack's inner node left the operating point of the
* refresh runs unsolved at ss_cold.
XPN vbn pd vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC vcn pd vss vss sg13_lv_nmos w=1u l=8u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RANGE DECODER
* Static gates of near minimum size, with the inverters' 2:1 PMOS of the trim inputs. They draw
* no current once the pins settle.
* en_b = range1 nand range0
XNB1 en_b range1 nand_b vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB2 nand_b range0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB1 en_b range1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB2 en_b range0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* en_c = not range1
XNC en_c range1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPC en_c range1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* en_d = range1 nor range0
XND1 en_d range1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XND2 en_d range0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPD1 en_d range1 nor_d vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPD2 nor_d range0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* Inverted enables
XINB en_b_n en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIPB en_b_n en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XINC en_c_n en_c vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIPC en_c_n en_c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XIND en_d_n en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIPD en_d_n en_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends cascode_bias
