.subckt clock_watch vdd vss clk pgate clk_lost

* CLOCK PHASE
XMCN clk_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMCP clk_n clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* DETECTOR BIAS
* Every current of the block is copied from pgate, so the block draws only leakage while pgate
* sits at vdd, and the detectors' pull-downs are off then, which holds clk_lost low.
XMBP nbias pgate vdd vdd sg13_lv_pmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; 31 nA at tt, 21 to 48 nA over the corners
XMBN nbias nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* TIMER FOR A CLOCK STOPPED LOW
* The timer charges while clk is low and is emptied while it is high. The trip is 2.5 us at tt
* against the 62.5 ns half period, and 1.6 to 4.2 us over the corners at 1.08 and 1.32 V.
XMCL low_timer pgate vdd vdd sg13_lv_pmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; same copy as XMBP
XMRL low_timer clk vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, to keep its leakage far below the copy at ff_hot
XCL low_timer vss cap_cmim w=7u l=7u ; 74 fF, returned to vss so that the timer starts empty on a supply ramp
XMKL low_timer low_quiet vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keeper, weak against XMRL
XMPL low_quiet low_timer vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNL low_quiet low_timer low_foot vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSL low_foot nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; current-starved foot

* TIMER FOR A CLOCK STOPPED HIGH
XMCH high_timer pgate vdd vdd sg13_lv_pmos w=0.3u l=24u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRH high_timer clk_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCH high_timer vss cap_cmim w=7u l=7u
XMKH high_timer high_quiet vdd vdd sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPH high_quiet high_timer vdd vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNH high_quiet high_timer high_foot vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSH high_foot nbias vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* The detector's foot carries only the bias copy, so it trips where its PMOS falls below that
* current, near vdd less a PMOS threshold (0.67 V at ss_cold, 1.16 V at ff_hot). That threshold
* rises with the timer current over the corners. Once the detector falls, the keeper pulls the
* timer to vdd, which is the hysteresis, and the next clock edge empties it again. A timer left
* half charged in power-down then floats with no crowbar current, because the foot is off.

* OUTPUT
XMAN1 lost high_quiet nand_mid vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAN2 nand_mid low_quiet vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAP1 lost high_quiet vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAP2 lost low_quiet vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIN1 ok lost vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIP1 ok lost vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMIN2 clk_lost ok vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the sequencer's input buffer
XMIP2 clk_lost ok vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends clock_watch
