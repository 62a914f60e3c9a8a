.subckt startup vdd vss trim0 trim1 trim2 trim3 pgate ngate bias_ok pd

* KICK COMPARATOR
* k compares a PMOS copy of the reference current with a degenerated NMOS replica on ngate. The
* replica grows more slowly than the copy, so k rises once the reference carries most of its final
* current. The replica's resistor is the reference's own source resistor scaled by 24 and trimmed by
* the same code, so the threshold is the same share of the final current at every code. While kl is
* high, XMRH joins the replica and raises the threshold, which gives the kick latch its hysteresis.
XMC2 k pgate vdd vdd sg13_lv_pmos w=1u l=12u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1/16 of the mirror unit, long for matching
XMR k ngate rk vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1/16 of XM2
XMRS k kl kh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRH kh ngate rk vss sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; upper threshold
XML k vss vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; off-state leak above that of XMC2, holds k low before ngate rises
XMKC0 k pd kc vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears the kick latch in pd
XMKC1 kc pd vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; a long stack adds a tenth to the leak of XML at ff_hot
XCK vss k vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gate capacitor, holds k low on a fast ramp
XMKLN kl k vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKLP kl k vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* KICK REPLICA RESISTOR, 24 TIMES THAT OF THE REFERENCE
* Twenty-four strips equal to XR0 and each trim segment scaled by 24 in strips no longer than XR0,
* all at the reference's 1 um width without bends, so the ratio tracks XR0 and XRT0 to XRT3. A lower
* ratio holds the kick on longer at ss_cold, but at 22 times the latch took 14 us after the ramp at
* ff_hot and code 15, and at 20 times it never fired there.
XRK0 rk rk1 vss rppd w=1u l=84.167u b=0
XRK1 rk1 rk2 vss rppd w=1u l=84.167u b=0
XRK2 rk2 rk3 vss rppd w=1u l=84.167u b=0
XRK3 rk3 rk4 vss rppd w=1u l=84.167u b=0
XRK4 rk4 rk5 vss rppd w=1u l=84.167u b=0
XRK5 rk5 rk6 vss rppd w=1u l=84.167u b=0
XRK6 rk6 rk7 vss rppd w=1u l=84.167u b=0
XRK7 rk7 rk8 vss rppd w=1u l=84.167u b=0
XRK8 rk8 rk9 vss rppd w=1u l=84.167u b=0
XRK9 rk9 rk10 vss rppd w=1u l=84.167u b=0
XRK10 rk10 rk11 vss rppd w=1u l=84.167u b=0
XRK11 rk11 rk12 vss rppd w=1u l=84.167u b=0
XRK12 rk12 rk13 vss rppd w=1u l=84.167u b=0
XRK13 rk13 rk14 vss rppd w=1u l=84.167u b=0
XRK14 rk14 rk15 vss rppd w=1u l=84.167u b=0
XRK15 rk15 rk16 vss rppd w=1u l=84.167u b=0
XRK16 rk16 rk17 vss rppd w=1u l=84.167u b=0
XRK17 rk17 rk18 vss rppd w=1u l=84.167u b=0
XRK18 rk18 rk19 vss rppd w=1u l=84.167u b=0
XRK19 rk19 rk20 vss rppd w=1u l=84.167u b=0
XRK20 rk20 rk21 vss rppd w=1u l=84.167u b=0
XRK21 rk21 rk22 vss rppd w=1u l=84.167u b=0
XRK22 rk22 rk23 vss rppd w=1u l=84.167u b=0
XRK23 rk23 rkt0 vss rppd w=1u l=84.167u b=0

XRKS0_0 rkt0 rkt1 vss rppd w=1u l=62.629u b=0
XMKT0 rkt0 trim0_n rkt1 vss sg13_lv_nmos w=2.67u l=0.13u ad=0.908p as=0.908p pd=6.02u ps=6.02u
XRKS1_0 rkt1 rkt1_1 vss rppd w=1u l=62.607u b=0
XRKS1_1 rkt1_1 rkt2 vss rppd w=1u l=62.607u b=0
XMKT1 rkt1 trim1_n rkt2 vss sg13_lv_nmos w=1.33u l=0.13u ad=0.452p as=0.452p pd=3.34u ps=3.34u
XRKS2_0 rkt2 rkt2_1 vss rppd w=1u l=83.544u b=0
XRKS2_1 rkt2_1 rkt2_2 vss rppd w=1u l=83.544u b=0
XRKS2_2 rkt2_2 rkt3 vss rppd w=1u l=83.544u b=0
XMKT2 rkt2 trim2_n rkt3 vss sg13_lv_nmos w=0.67u l=0.13u ad=0.228p as=0.228p pd=2.02u ps=2.02u
XRKS3_0 rkt3 rkt3_1 vss rppd w=1u l=83.537u b=0
XRKS3_1 rkt3_1 rkt3_2 vss rppd w=1u l=83.537u b=0
XRKS3_2 rkt3_2 rkt3_3 vss rppd w=1u l=83.537u b=0
XRKS3_3 rkt3_3 rkt3_4 vss rppd w=1u l=83.537u b=0
XRKS3_4 rkt3_4 rkt3_5 vss rppd w=1u l=83.537u b=0
XRKS3_5 rkt3_5 vss vss rppd w=1u l=83.537u b=0
XMKT3 rkt3 trim3_n vss vss sg13_lv_nmos w=0.33u l=0.13u ad=0.112p as=0.112p pd=1.34u ps=1.34u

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

* RUN COMPARATOR
* A second copy and replica, on a replica resistor of 26 times, raise run at a lower share of the
* final current than the kick latch, so bias_ok does not wait for the kick's release.
XMC3 r pgate vdd vdd sg13_lv_pmos w=1u l=12u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as XMC2
XMO r ngate rr vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as XMR
XMOS r rl rh vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMOH rh ngate rr vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; hysteresis of the run latch
XMOL r vss vss vss sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as XML
XMOC0 r pd rc vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clears the run latch in pd
XMOC1 rc pd vss vss sg13_lv_nmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCR vss r vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; as XCK
XMLN rl r vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMLP rl r vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN run rl vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRP run rl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* RUN REPLICA RESISTOR, 26 TIMES THAT OF THE REFERENCE
XRR0 rr rr1 vss rppd w=1u l=84.167u b=0
XRR1 rr1 rr2 vss rppd w=1u l=84.167u b=0
XRR2 rr2 rr3 vss rppd w=1u l=84.167u b=0
XRR3 rr3 rr4 vss rppd w=1u l=84.167u b=0
XRR4 rr4 rr5 vss rppd w=1u l=84.167u b=0
XRR5 rr5 rr6 vss rppd w=1u l=84.167u b=0
XRR6 rr6 rr7 vss rppd w=1u l=84.167u b=0
XRR7 rr7 rr8 vss rppd w=1u l=84.167u b=0
XRR8 rr8 rr9 vss rppd w=1u l=84.167u b=0
XRR9 rr9 rr10 vss rppd w=1u l=84.167u b=0
XRR10 rr10 rr11 vss rppd w=1u l=84.167u b=0
XRR11 rr11 rr12 vss rppd w=1u l=84.167u b=0
XRR12 rr12 rr13 vss rppd w=1u l=84.167u b=0
XRR13 rr13 rr14 vss rppd w=1u l=84.167u b=0
XRR14 rr14 rr15 vss rppd w=1u l=84.167u b=0
XRR15 rr15 rr16 vss rppd w=1u l=84.167u b=0
XRR16 rr16 rr17 vss rppd w=1u l=84.167u b=0
XRR17 rr17 rr18 vss rppd w=1u l=84.167u b=0
XRR18 rr18 rr19 vss rppd w=1u l=84.167u b=0
XRR19 rr19 rr20 vss rppd w=1u l=84.167u b=0
XRR20 rr20 rr21 vss rppd w=1u l=84.167u b=0
XRR21 rr21 rr22 vss rppd w=1u l=84.167u b=0
XRR22 rr22 rr23 vss rppd w=1u l=84.167u b=0
XRR23 rr23 rr24 vss rppd w=1u l=84.167u b=0
XRR24 rr24 rr25 vss rppd w=1u l=84.167u b=0
XRR25 rr25 rrt0 vss rppd w=1u l=84.167u b=0

XRRS0_0 rrt0 rrt1 vss rppd w=1u l=67.871u b=0
XMRT0 rrt0 trim0_n rrt1 vss sg13_lv_nmos w=2.46u l=0.13u ad=0.836p as=0.836p pd=5.6u ps=5.6u
XRRS1_0 rrt1 rrt1_1 vss rppd w=1u l=67.847u b=0
XRRS1_1 rrt1_1 rrt2 vss rppd w=1u l=67.847u b=0
XMRT1 rrt1 trim1_n rrt2 vss sg13_lv_nmos w=1.23u l=0.13u ad=0.418p as=0.418p pd=3.14u ps=3.14u
XRRS2_0 rrt2 rrt2_1 vss rppd w=1u l=67.829u b=0
XRRS2_1 rrt2_1 rrt2_2 vss rppd w=1u l=67.829u b=0
XRRS2_2 rrt2_2 rrt2_3 vss rppd w=1u l=67.829u b=0
XRRS2_3 rrt2_3 rrt3 vss rppd w=1u l=67.829u b=0
XMRT2 rrt2 trim2_n rrt3 vss sg13_lv_nmos w=0.62u l=0.13u ad=0.211p as=0.211p pd=1.92u ps=1.92u
XRRS3_0 rrt3 rrt3_1 vss rppd w=1u l=77.550u b=0
XRRS3_1 rrt3_1 rrt3_2 vss rppd w=1u l=77.550u b=0
XRRS3_2 rrt3_2 rrt3_3 vss rppd w=1u l=77.550u b=0
XRRS3_3 rrt3_3 rrt3_4 vss rppd w=1u l=77.550u b=0
XRRS3_4 rrt3_4 rrt3_5 vss rppd w=1u l=77.550u b=0
XRRS3_5 rrt3_5 rrt3_6 vss rppd w=1u l=77.550u b=0
XRRS3_6 rrt3_6 vss vss rppd w=1u l=77.550u b=0
XMRT3 rrt3 trim3_n vss vss sg13_lv_nmos w=0.31u l=0.13u ad=0.105p as=0.105p pd=1.3u ps=1.3u

* TRIM INVERTERS
XMIN0 trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP0 trim0_n trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN1 trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1 trim1_n trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2 trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP2 trim2_n trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN3 trim3_n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP3 trim3_n trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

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
* Both latches and the output gate switch within a few ns. Without the wiring's own capacitance
* one mismatch draw stopped with a time step too small on such an edge, and so did cold starts at
* ss_cold with 2 fF on the latch nodes or none on vok and nand. Each carries 4 fF.
Cw_k k vss 4f
Cw_kl kl vss 4f
Cw_kb kb vss 4f
Cw_r r vss 4f
Cw_rl rl vss 4f
Cw_run run vss 4f
Cw_vok vok vss 4f
Cw_nand nand vss 4f

* LATCHED FIRST GUESS
* Operating points at full supply start from both latches set. Without it two of the model
* bench's sixteen trim-code operating points at -20 C failed even with source stepping. A guess
* holds no node, so pd and a cold start from 0 V still clear both latches.
.nodeset v(k)=1 v(kl)=0 v(r)=1 v(rl)=0

.ends startup
