.subckt startup vdd vss trim0 trim1 trim2 trim3 pgate ngate bias_ok pd

* RUN DETECT
* k compares a PMOS copy of the reference current with a degenerated NMOS replica on ngate. The
* replica grows more slowly than the copy, so k rises once the reference carries most of its final
* current. The replica's resistor is the reference's own source resistor scaled by 26 and trimmed by
* the same code, so the threshold is the same share of the final current at every code. While kl is
* high, XMRH joins the replica and raises the threshold, which gives the run latch its hysteresis.
XMC2 k pgate vdd vdd sg13_lv_pmos w=1u l=12u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1/16 of the mirror unit, long for matching
XMR k ngate rr vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1/16 of XM2

* REPLICA RESISTOR, 26 TIMES THAT OF THE REFERENCE
* The ratio sets when the kick hands over, and at ss_cold the cold start needs it late. At 27 and 28
* times the outputs reached only 89% 20 us after the ramp at ss_cold. At 24 times the run latch
* needed 15 us after the ramp at ss_cold and code 15. From 30 times up it latches on the kick's first
* overshoot at ss_cold, and the sequencer opens the bypass with the outputs still 2% short.
XRR rr rt0 vss rppd w=0.5u l=183.28u b=5 ; 567 kOhm, 26 times XR0
XRS0 rt0 rt1 vss rppd w=0.5u l=30.70u b=0 ; scaled from XRT0
XRS1 rt1 rt2 vss rppd w=0.5u l=64.92u b=0 ; scaled from XRT1
XRS2 rt2 rt3 vss rppd w=0.5u l=66.67u b=1 ; scaled from XRT2
XRS3 rt3 vss vss rppd w=0.5u l=67.55u b=3 ; scaled from XRT3
XMS0 rt0 trim0_n rt1 vss sg13_lv_nmos w=2.46u l=0.13u ad=0.84p as=0.84p pd=5.6u ps=5.6u ; 1/26 of XMT0, so the on-resistance scales with the segment
XMS1 rt1 trim1_n rt2 vss sg13_lv_nmos w=1.23u l=0.13u ad=0.42p as=0.42p pd=3.14u ps=3.14u ; 1/26 of XMT1
XMS2 rt2 trim2_n rt3 vss sg13_lv_nmos w=0.62u l=0.13u ad=0.21p as=0.21p pd=1.92u ps=1.92u ; 1/26 of XMT2
XMS3 rt3 trim3_n vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.105p as=0.105p pd=1.3u ps=1.3u ; 1/26 of XMT3

* TRIM INVERTERS
XMIN0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* HYSTERESIS AND HOLD-OFF
XMRS k kl kh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRH kh ngate rr vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; upper threshold, wide so that the kick hands over late
XML k vss vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; off-state leak above that of XMC2, holds k low before ngate rises
XMKC0 k pd kc vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears the run latch in pd
XMKC1 kc pd vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; a long stack adds a tenth to the leak of XML at ff_hot
XCK vss k vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate capacitor, holds k low on a fast ramp

* KICK
* The inverter trips low, so the kick pulls hard only while k sits near vss and fades as the copy
* catches up. It also carries the hold capacitor's charge through the bypass gate.
XMKIN kb k vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKIP kb k kbs vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKS kbs pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; cuts XMKIP in pd, far stronger than it so the trip stays put
XMKO kb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the kick off in pd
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
XMQ w2 pgate wq vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMQF wq pd_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; opens in pd, where pgate at vdd turns XMQ fully on against XMW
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

* POWER-DOWN
XMPDN pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPDP pd_n pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ESTIMATED WIRE LOADS
* The run latch regenerates within a few ns, and without the wiring's own capacitance one mismatch
* draw stopped a run with a time step too small on its edge.
Cw_k k vss 2f
Cw_kl kl vss 2f
Cw_kb kb vss 2f
Cw_run run vss 2f

.ends startup
