.subckt output_mirrors vss vbn vcn iout0 iout1 iout2 iout3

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

* DUMMIES
* One at each end of both unit rows.
XE0 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XE1 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XE2 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u
XE3 vss vss vss vss sg13_lv_nmos w=7u l=36u ad=2.38p as=2.38p pd=14.68u ps=14.68u

.ends output_mirrors
