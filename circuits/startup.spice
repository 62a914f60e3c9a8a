.subckt startup vdd vss pgate ngate bias_ok

* RUN DETECT
* k compares a PMOS copy of the reference current with a degenerated NMOS replica on ngate. The
* replica grows more slowly than the copy, so k rises once the reference carries about half of its
* final current, and the point tracks over the corners because the replica follows XM2 and its
* resistor. While kl is high, XMRH joins the replica and k rises only well above 80% of the final current.
* In 16 seeded mismatch draws at ss_cold and at ff_hot the kick let go every time.
XMC2 k pgate vdd vdd sg13_lv_pmos w=1u l=12u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1/16 of the mirror unit, long for matching
XMR k ngate rr vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1/16 of XM2
XRR rr vss vss rppd w=0.5u l=210u b=5 ; 650 kOhm
XMRS k kl kh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRH kh ngate rr vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; upper threshold, 6u rather than 5u took the 10 us ramp at ss_cold from 89% to 94%
XML k vss vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; off-state leak above that of XMC2, holds k low before ngate rises
XCK vss k vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate capacitor, holds k low on a fast ramp

* KICK
* The inverter trips low, so the kick pulls hard only while k sits near vss and fades as the copy
* catches up. It also carries the hold capacitor's charge through the bypass gate.
XMKIN kb k vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKIP kb k vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* A stack of two keeps the off-state leakage into pgate under 10 nA at ff_hot.
XMK0 pgate kb km vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMK1 km kb vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* RUN LOGIC
* kl trips high, so run stays low while the kick regulates k near the lower trip.
XMLN kl k vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMLP kl k vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN run kl vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRP run kl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* SUPPLY COMPARATOR
* w2 falls once pgate, at vdd less the mirror's Vsg, can drive XMQ above the XMC4 copy of about
* 0.15 uA. The trip is then Vsg plus an NMOS Vgs, 0.77 to 0.96 V over the corners, which follows
* the reference's own headroom. XMW holds w2 high until run is high.
XMC4 w2 pgate vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQ w2 pgate vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMW w2 run vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT LOGIC
* The first stage is long to limit its crowbar current while w2 moves with the supply.
XMI1N vok w2 vss vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMI1P vok w2 vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMA1 nand run na1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMA2 na1 vok vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMA3 nand run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMA4 nand vok vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMI2N bias_ok nand vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMI2P bias_ok nand vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ESTIMATED WIRE LOADS
* The run latch regenerates within a few ns, and without the wiring's own capacitance one mismatch
* draw stopped a run with a time step too small on its edge.
Cw_k k vss 2f
Cw_kl kl vss 2f
Cw_kb kb vss 2f
Cw_run run vss 2f

.ends startup
