.subckt output_mirrors vdd vss vbn vcn pd iout0 iout1 iout2 iout3

* SINKS
* Four units of 252 um2 an output. W/L of 0.19 sets gm/Id near 7 at 10 uA, so each output and the
* diode add far less noise than Ms, and the area keeps the pair spread near 0.15%.
* Separate instances so each draws its own mismatch.
XA0 n0 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XA1 n0 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XA2 n0 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XA3 n0 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XB0 n1 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XB1 n1 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XB2 n1 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XB3 n1 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XC0 n2 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XC1 n2 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XC2 n2 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XC3 n2 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XD0 n3 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XD1 n3 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XD2 n3 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XD3 n3 vbn vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* CASCODES
* W/L of 16 keeps them in weak inversion. Their Vdsat of about 0.1 V and low Vgs leave the units
* 0.25 V of drain voltage at ss_cold with the output at 0.4 V. At ff_hot the units need 0.35 V and
* the cascodes run below Vdsat, which costs about 1% of current between 0.4 and 1.0 V.
XK0 iout0 vcn n0 vss sg13_lv_nmos w=48u l=3u ad=16.32p as=16.32p pd=96.68u ps=96.68u
XK1 iout1 vcn n1 vss sg13_lv_nmos w=48u l=3u ad=16.32p as=16.32p pd=96.68u ps=96.68u
XK2 iout2 vcn n2 vss sg13_lv_nmos w=48u l=3u ad=16.32p as=16.32p pd=96.68u ps=96.68u
XK3 iout3 vcn n3 vss sg13_lv_nmos w=48u l=3u ad=16.32p as=16.32p pd=96.68u ps=96.68u

* SOURCE NODE CAPACITORS
* A cascode's channel charge turns any fast step of its gate or source into output current, and
* the source nodes pick up the refresh edges and the steps of the supply through vbn, vcn and the
* power-down switches. 0.73 pF from each source node to vss takes that current in place of the
* output. With the cascode's gm of about 0.3 mS its pole lies near 60 MHz, far above the noise band.
XCN0 n0 vss cap_cmim w=22u l=22u
XCN1 n1 vss cap_cmim w=22u l=22u
XCN2 n2 vss cap_cmim w=22u l=22u
XCN3 n3 vss cap_cmim w=22u l=22u

* POWER-DOWN
* The units still leak about 14 nA each at Vgs = 0 and ff_hot, whatever vbn is. In pd each source
* node is pulled to vdd, so the cascode, its gate at vss, blocks the output and the leakage comes
* from vdd. On, a switch holds its node within 3 mV of vdd against the four units at ff_hot. It is long so
* that, off, it leaks under 0.2 nA into its output at ff_hot (0.002% of 10 uA).
XS0 n0 pd_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS1 n1 pd_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS2 n2 pd_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS3 n3 pd_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pd_n = not pd
XIN pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, which leaves its source room to pass the gate contact to vss in the layout
XIP pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; at 0.3u/0.5u it gave way to the solver's gmin, and the refresh runs' operating point went unsolved

* DUMMIES
* One at each end of both unit rows.
XE0 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XE1 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XE2 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XE3 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u

.ends output_mirrors
