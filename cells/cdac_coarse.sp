.subckt cdac_coarse top1 top2 c1_3 c1_2 c1_1 c1_0 c2_3 c2_2 c2_1 c2_0
* One instance a unit, so that each unit keeps its own perimeter and its own mismatch draw.
* Cc is 32 Cf as extracted: the drawn fine unit is 10.68 fF at tt (bits bench on the extracted array),
* 0.36 fF of it wiring between the plates, so 15.04 um square gives 339.4 fF of area and 2.4 fF of perimeter, 341.8 fF.

* SIDE 1
XC1b3u0 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u1 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u2 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u3 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u4 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u5 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u6 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b3u7 top1 c1_3 cap_cmim w=15.04u l=15.04u
XC1b2u0 top1 c1_2 cap_cmim w=15.04u l=15.04u
XC1b2u1 top1 c1_2 cap_cmim w=15.04u l=15.04u
XC1b2u2 top1 c1_2 cap_cmim w=15.04u l=15.04u
XC1b2u3 top1 c1_2 cap_cmim w=15.04u l=15.04u
XC1b1u0 top1 c1_1 cap_cmim w=15.04u l=15.04u
XC1b1u1 top1 c1_1 cap_cmim w=15.04u l=15.04u
XC1b0u0 top1 c1_0 cap_cmim w=15.04u l=15.04u

* SIDE 2
XC2b3u0 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u1 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u2 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u3 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u4 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u5 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u6 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b3u7 top2 c2_3 cap_cmim w=15.04u l=15.04u
XC2b2u0 top2 c2_2 cap_cmim w=15.04u l=15.04u
XC2b2u1 top2 c2_2 cap_cmim w=15.04u l=15.04u
XC2b2u2 top2 c2_2 cap_cmim w=15.04u l=15.04u
XC2b2u3 top2 c2_2 cap_cmim w=15.04u l=15.04u
XC2b1u0 top2 c2_1 cap_cmim w=15.04u l=15.04u
XC2b1u1 top2 c2_1 cap_cmim w=15.04u l=15.04u
XC2b0u0 top2 c2_0 cap_cmim w=15.04u l=15.04u

.ends cdac_coarse
