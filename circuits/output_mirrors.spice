.subckt output_mirrors vss vbn vcn iout0 iout1 iout2 iout3

* SINKS
* Four units of 36 um2 an output, l=12u for gm/Id near 8 at 10 uA, which keeps the pair spread
* near 0.5% from the kit's threshold matching. Separate instances so each draws its own mismatch.
XA0 n0 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XA1 n0 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XA2 n0 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XA3 n0 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XB0 n1 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XB1 n1 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XB2 n1 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XB3 n1 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XC0 n2 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XC1 n2 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XC2 n2 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XC3 n2 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD0 n3 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD1 n3 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD2 n3 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XD3 n3 vbn vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* CASCODES
* Wide and short, so their Vdsat of about 0.1 V leaves the outputs working down to 0.4 V.
XK0 iout0 vcn n0 vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK1 iout1 vcn n1 vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK2 iout2 vcn n2 vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XK3 iout3 vcn n3 vss sg13_lv_nmos w=16u l=2u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* DUMMIES
* One at each end of the unit row.
XE0 vss vss vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XE1 vss vss vss vss sg13_lv_nmos w=3u l=12u ad=1.02p as=1.02p pd=6.68u ps=6.68u

.ends output_mirrors
