.subckt cascode_bias vdd vss pgate pgate_hold vbn vcn

* MS SOURCE, FOUR PMOS UNITS ON THE HOLD NODE
* Each unit is the reference's mirror unit, so the four give four times the branch current.
XMS0 vbn pgate_hold vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS1 vbn pgate_hold vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS2 vbn pgate_hold vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS3 vbn pgate_hold vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* WIDE-SWING DIODE
XMC vbn vcn y vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMD0 y vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD1 y vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD2 y vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMD3 y vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* CASCODE GATE BRANCH
XMV1 vcn pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMV vcn vcn vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends cascode_bias
