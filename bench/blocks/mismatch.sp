Mismatch coefficient bench

Vsupply supply 0 {vdd}
Rsupply supply vin 2

* INPUT PAIR, 100 NA EACH
XMpair_a pair_a pair_a vin vin sg13_hv_pmos w=20u l=2u ng=2 m=1
XMpair_b pair_b pair_b vin vin sg13_hv_pmos w=20u l=2u ng=2 m=1
Ipair_a pair_a 0 100n
Ipair_b pair_b 0 100n

* NMOS MIRROR, 1 UA EACH
XMmirror_a mirror_a mirror_a 0 0 sg13_hv_nmos w=6u l=6u ng=1 m=1
XMmirror_b mirror_b mirror_b 0 0 sg13_hv_nmos w=6u l=6u ng=1 m=1
Imirror_a vin mirror_a 1u
Imirror_b vin mirror_b 1u

* PMOS MIRROR, 1 UA EACH
XMpmirror_a pmirror_a pmirror_a vin vin sg13_hv_pmos w=10u l=5u ng=1 m=1
XMpmirror_b pmirror_b pmirror_b vin vin sg13_hv_pmos w=10u l=5u ng=1 m=1
Ipmirror_a pmirror_a 0 1u
Ipmirror_b pmirror_b 0 1u

* PMOS CURRENT SOURCE, 200 NA EACH FOR STRONG INVERSION
XMsource_a source_a source_a vin vin sg13_hv_pmos w=1u l=4u ng=1 m=1
XMsource_b source_b source_b vin vin sg13_hv_pmos w=1u l=4u ng=1 m=1
Isource_a source_a 0 200n
Isource_b source_b 0 200n

* DIVIDER UNIT SEGMENTS AT 2 UA
* Keep these equal to the ldo_divider segment.
XRsegment_a segment_a 0 0 rhigh w=3e-6 l=80e-6 m=1 b=0
XRsegment_b segment_b 0 0 rhigh w=3e-6 l=80e-6 m=1 b=0
Isegment_a vin segment_a 2u
Isegment_b vin segment_b 2u

* WHOLE DIVIDER AT 2 UA
Idivider vin divider_top 2u
Xdivider divider_top divider_fb 0 ldo_divider

.control
set num_threads=1
op
let dvt_pair = ((v(vin) - v(pair_a)) - (v(vin) - v(pair_b)))*1e3
let dvt_mirror = (v(mirror_a) - v(mirror_b))*1e3
let dvt_pmirror = ((v(vin) - v(pmirror_a)) - (v(vin) - v(pmirror_b)))*1e3
let dvt_source = ((v(vin) - v(source_a)) - (v(vin) - v(source_b)))*1e3
let dr_segment = (v(segment_a) - v(segment_b))/(0.5*(v(segment_a) + v(segment_b)))*100
let r_upper = v(divider_top) - v(divider_fb)
let r_lower = v(divider_fb)
let dr_half = (r_upper - r_lower)/(0.5*(r_upper + r_lower))*100
let dvout_divider = (v(divider_top)/v(divider_fb)/2 - 1)*1200
echo "dvt_pair_mv = $&dvt_pair"
echo "dvt_mirror_mv = $&dvt_mirror"
echo "dvt_pmirror_mv = $&dvt_pmirror"
echo "dvt_psrc_mv = $&dvt_source"
echo "dr_seg_pct = $&dr_segment"
echo "dr_half_pct = $&dr_half"
echo "dvout_divider_mv = $&dvout_divider"
.endc
.end
