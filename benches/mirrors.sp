Baylof output mirrors alone, mismatch of the pair iout0 and iout1 at mid trim current
.include $ROOT/circuits/cascode_bias.spice

Vsupply vdd 0 {vdd}

* REFERENCE BRANCH
* One PMOS mirror unit as a diode carries the reference's 2.5 uA at mid trim. It drives both pgate and
* pgate_hold, which the filter holds equal in steady state.
Iref pgate 0 2.5u
XMP pgate pgate vdd vdd sg13_lv_pmos w=4u l=3u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* RANGE 10B
Rrange1 range1 vdd 1k
Rrange0 range0 0 1k
Rpd pd 0 1k

Xbias vdd 0 pgate pgate vbn vcn range0 range1 pd cascode_bias
Xdut vdd 0 vbn vcn pd iout0 iout1 iout2 iout3 output_mirrors

* OUTPUTS AT 0.4 V
Vout0 iout0 0 0.4
Vout1 iout1 0 0.4
Vout2 iout2 0 0.4
Vout3 iout3 0 0.4

.control
set num_threads=1
op
let i0 = i(Vout0)
let i1 = i(Vout1)
if (i0 lt 0) & (i1 lt 0)
  let delta_pct = 200*(i0 - i1)/(i0 + i1)
  print delta_pct
else
  echo "error: an output current is missing or of the wrong sign"
end
rusage time
.endc
.end
