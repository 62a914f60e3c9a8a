.subckt cascode_bias vdd vss pgate pgate_hold vbn vcn range0 range1

* MS SOURCE ON THE HOLD NODE
* Four units at the W/L of the reference's mirror unit give four times its 2.5 uA. Their flicker noise
* is the largest part of the refresh-mode floor and falls with gate area, while their gate leakage
* into the hold node rises with it. 5u/3.75u (75 um2 in all) leaves 0.47 mV of hold offset at ff_hot
* against the 0.6 mV budget.
XMS0 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS1 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS2 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMS3 vbn pgate_hold vdd vdd sg13_lv_pmos w=5u l=3.75u ad=1.7p as=1.7p pd=10.68u ps=10.68u

* WIDE-SWING DIODE
* XMD0-3 are the output unit, four of them as in each output, so vbn mirrors 1:1.
* XMC copies the output cascode and holds y at the outputs' source voltage.
XMC vbn vcn y vss sg13_lv_nmos w=48u l=3u ad=16.32p as=16.32p pd=96.68u ps=96.68u
XMD0 y vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD1 y vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD2 y vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XMD3 y vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* CASCODE GATE BRANCH
* One mirror unit on the unfiltered pgate, 2.5 uA. The long, narrow diode runs at a high
* overdrive, and vcn stays within 0.51 to 0.53 V over the corners. Less the cascodes' Vgs, that
* leaves the unit devices 0.25 V (ss_cold) to 0.35 V (ff_hot) of drain voltage.
XMV1 vcn_diode pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMV vcn_diode vcn_diode vss vss sg13_lv_nmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* VCN FILTER
* pgate carries the input switch's edge at every refresh, and XMV1 passes it on. Straight onto
* the cascodes' gates it reached the outputs as a spike of up to 0.6% through their Cgd. About
* 100 kOhm into the 2.4 pF and the cascode gates slows that edge to a time constant near 0.7 us,
* and the spur at ff_hot fell from 0.62% to 0.02%.
XRV vcn_diode vcn vss rppd w=0.5u l=48u b=3
XCV vcn vss cap_cmim w=40u l=40u

.ends cascode_bias
