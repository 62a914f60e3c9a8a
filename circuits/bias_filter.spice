.subckt bias_filter vdd vss refresh bypass vin vout

* REFRESH PHASES
* Each phase drives the gates of two 4 um switch halves and four 2 um dummies. Both drivers switch
* on the refresh edge itself, ref_p's through the small XMI0, so neither phase waits for the
* other's edge, and their long channels keep each edge between 0.25 and 1 ns over the corners.
* Fast phase edges couple through the switches into pgate and the hold node, and from there reach
* the outputs as a spur.
XMI0N refresh_n refresh vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; small and fast, loaded by XMI2's gates alone
XMI0P refresh_n refresh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMI1N ref_n refresh vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; long, for slow edges
XMI1P ref_n refresh vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI2N ref_p refresh_n vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as XMI1
XMI2P ref_p refresh_n vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BYPASS PHASES
XMI3N byp_n bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI3P byp_n bypass vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMI4N byp_p byp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMI4P byp_p byp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT SWITCH
* Every switch and dummy PMOS has its well on vin rather than vdd, so its junctions on the hold
* node and the resistor see only millivolts.
* Halves of 4 um give 3.5 kOhm at ss_cold (1% of R). Wider halves only add channel charge, which
* kicks the floating resistor at each turn-off and comes back from the hold node at the next turn-on.
XMD1N vin ref_n vin vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD1P vin ref_p vin vin sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMS1N a ref_p vin vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS1P a ref_n vin vin sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XMD2N a ref_n a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD2P a ref_p a vin sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* FILTER RESISTOR
XR1 a b vss rppd w=0.5u l=48.5u b=11 ; 300 kOhm, minimum width for the least terminal capacitance

* OUTPUT SWITCH
XMD3N b ref_n b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD3P b ref_p b vin sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMS2N b ref_p vout vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS2P b ref_n vout vin sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XMD4N vout ref_n vout vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD4P vout ref_p vout vin sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* BYPASS SWITCH
* Used only to settle, so 1 um halves are enough for well under 50 kOhm at ss_cold, and they leave
* little charge on the hold node when bypass opens.
XMB1N vin byp_p vout vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMB1P vin byp_n vout vin sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* HOLD CAPACITOR
* Eight equal 7.5 pF units, because one MIM device may cover at most 5,625 um2 (MIM.g) and the
* PCell stops at 8 pF.
XC1 vout vdd cap_cmim w=50u l=100u
XC2 vout vdd cap_cmim w=50u l=100u
XC3 vout vdd cap_cmim w=50u l=100u
XC4 vout vdd cap_cmim w=50u l=100u
XC5 vout vdd cap_cmim w=50u l=100u
XC6 vout vdd cap_cmim w=50u l=100u
XC7 vout vdd cap_cmim w=50u l=100u
XC8 vout vdd cap_cmim w=50u l=100u

.ends
