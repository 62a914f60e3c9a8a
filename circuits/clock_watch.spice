.subckt clock_watch vdd vss clk pgate pd clk_lost

* CLOCK PHASE
XMCN clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCP clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; twice the NMOS for equal edges

* DETECTOR BIAS
* Every current of the block is copied from pgate, so it draws only leakage in power-down.
XMBP nbias pgate vdd vdd sg13_lv_pmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, for tens of nA from pgate
XMBN nbias nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; diode of the two feet

* TIMER FOR A CLOCK STOPPED LOW
* The timer charges while clk is low and is emptied while it is high. pd empties it as well,
* because with no bias a charged timer and its keeper would otherwise hold clk_lost high.
XMCL low_timer pgate vdd vdd sg13_lv_pmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same copy as XMBP
XMRL low_timer clk vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, so its leakage stays far below the copy at ff_hot
XMDL low_timer pd vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; longer than XMRL, because it has no half clock to meet
XCL low_timer vss cap_cmim w=7u l=7u ; 74 fF, a trip of 2.5 us at tt, 3.1 us at ss_cold, 2.5 us at ff_hot
XMKL low_timer low_quiet vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keeper, weak against XMRL
XMPL low_quiet low_timer vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, a sharp trip against the foot
XMNL low_quiet low_timer low_foot vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; minimum, the foot sets the current
XMSL low_foot nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; starved foot, as XMBN

* TIMER FOR A CLOCK STOPPED HIGH
XMCH high_timer pgate vdd vdd sg13_lv_pmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRH high_timer clk_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMDH high_timer pd vss vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCH high_timer vss cap_cmim w=7u l=7u
XMKH high_timer high_quiet vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPH high_quiet high_timer vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNH high_quiet high_timer high_foot vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSH high_foot nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* A detector trips where its PMOS carries less than the foot's copy, about a PMOS threshold
* below vdd, so the trip follows the timer current over the corners. Once the detector falls,
* the keeper pulls the timer to vdd, which gives the hysteresis, and the next clock edge of
* the other phase empties it again within a few ns.

* OUTPUT
* Minimum devices up to the last inverter, which drives the route to the sequencer.
XMAN1 lost high_quiet nand_mid vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAN2 nand_mid low_quiet vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAP1 lost high_quiet vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAP2 lost low_quiet vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN1 ok lost vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1 ok lost vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2 clk_lost ok vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIP2 clk_lost ok vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends clock_watch
