.subckt cdac_coarse top1 top2 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0
* One instance a unit, so that each unit keeps its own perimeter and its own mismatch draw.
* Cc is 32 Cf with the perimeter counted: 14.785 um square gives 330.3 fF against 10.32 fF for the 2.57 um fine unit.

* SIDE 1
XC1b3u0 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u1 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u2 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u3 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u4 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u5 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u6 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b3u7 top1 c1_3 cap_cmim w=14.785u l=14.785u
XC1b2u0 top1 c1_2 cap_cmim w=14.785u l=14.785u
XC1b2u1 top1 c1_2 cap_cmim w=14.785u l=14.785u
XC1b2u2 top1 c1_2 cap_cmim w=14.785u l=14.785u
XC1b2u3 top1 c1_2 cap_cmim w=14.785u l=14.785u
XC1b1u0 top1 c1_1 cap_cmim w=14.785u l=14.785u
XC1b1u1 top1 c1_1 cap_cmim w=14.785u l=14.785u
XC1b0u0 top1 c1_0 cap_cmim w=14.785u l=14.785u

* SIDE 2
XC2b3u0 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u1 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u2 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u3 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u4 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u5 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u6 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b3u7 top2 c2_3 cap_cmim w=14.785u l=14.785u
XC2b2u0 top2 c2_2 cap_cmim w=14.785u l=14.785u
XC2b2u1 top2 c2_2 cap_cmim w=14.785u l=14.785u
XC2b2u2 top2 c2_2 cap_cmim w=14.785u l=14.785u
XC2b2u3 top2 c2_2 cap_cmim w=14.785u l=14.785u
XC2b1u0 top2 c2_1 cap_cmim w=14.785u l=14.785u
XC2b1u1 top2 c2_1 cap_cmim w=14.785u l=14.785u
XC2b0u0 top2 c2_0 cap_cmim w=14.785u l=14.785u

.ends cdac_coarse
