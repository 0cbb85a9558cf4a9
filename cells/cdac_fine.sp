.subckt cdac_fine top1 top2 f1_5 f1_4 f1_3 f1_2 f1_1 f1_0 f2_5 f2_4 f2_3 f2_2 f2_1 f2_0 vss
* 2.57 um square: 9.91 fF of area and 0.41 fF of perimeter, 10.32 fF a unit.
* The array is drawn (layout/cdac_fine.py), so its wiring comes from extraction, not from estimates.

* SIDE 1
XC1b5u0 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u1 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u2 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u3 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u4 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u5 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u6 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u7 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u8 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u9 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u10 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u11 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u12 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u13 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u14 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u15 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u16 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u17 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u18 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u19 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u20 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u21 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u22 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u23 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u24 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u25 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u26 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u27 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u28 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u29 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u30 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b5u31 top1 f1_5 cap_cmim w=2.57u l=2.57u
XC1b4u0 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u1 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u2 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u3 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u4 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u5 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u6 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u7 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u8 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u9 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u10 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u11 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u12 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u13 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u14 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b4u15 top1 f1_4 cap_cmim w=2.57u l=2.57u
XC1b3u0 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u1 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u2 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u3 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u4 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u5 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u6 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b3u7 top1 f1_3 cap_cmim w=2.57u l=2.57u
XC1b2u0 top1 f1_2 cap_cmim w=2.57u l=2.57u
XC1b2u1 top1 f1_2 cap_cmim w=2.57u l=2.57u
XC1b2u2 top1 f1_2 cap_cmim w=2.57u l=2.57u
XC1b2u3 top1 f1_2 cap_cmim w=2.57u l=2.57u
XC1b1u0 top1 f1_1 cap_cmim w=2.57u l=2.57u
XC1b1u1 top1 f1_1 cap_cmim w=2.57u l=2.57u
XC1b0u0 top1 f1_0 cap_cmim w=2.57u l=2.57u

* SIDE 2
XC2b5u0 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u1 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u2 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u3 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u4 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u5 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u6 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u7 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u8 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u9 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u10 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u11 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u12 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u13 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u14 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u15 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u16 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u17 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u18 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u19 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u20 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u21 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u22 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u23 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u24 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u25 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u26 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u27 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u28 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u29 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u30 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b5u31 top2 f2_5 cap_cmim w=2.57u l=2.57u
XC2b4u0 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u1 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u2 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u3 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u4 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u5 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u6 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u7 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u8 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u9 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u10 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u11 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u12 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u13 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u14 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b4u15 top2 f2_4 cap_cmim w=2.57u l=2.57u
XC2b3u0 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u1 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u2 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u3 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u4 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u5 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u6 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b3u7 top2 f2_3 cap_cmim w=2.57u l=2.57u
XC2b2u0 top2 f2_2 cap_cmim w=2.57u l=2.57u
XC2b2u1 top2 f2_2 cap_cmim w=2.57u l=2.57u
XC2b2u2 top2 f2_2 cap_cmim w=2.57u l=2.57u
XC2b2u3 top2 f2_2 cap_cmim w=2.57u l=2.57u
XC2b1u0 top2 f2_1 cap_cmim w=2.57u l=2.57u
XC2b1u1 top2 f2_1 cap_cmim w=2.57u l=2.57u
XC2b0u0 top2 f2_0 cap_cmim w=2.57u l=2.57u

* DUMMIES
* A ring of 52 units around the 8 x 16 core, and the core's two spare places, all shorted to ground.
XCD0 vss vss cap_cmim w=2.57u l=2.57u
XCD1 vss vss cap_cmim w=2.57u l=2.57u
XCD2 vss vss cap_cmim w=2.57u l=2.57u
XCD3 vss vss cap_cmim w=2.57u l=2.57u
XCD4 vss vss cap_cmim w=2.57u l=2.57u
XCD5 vss vss cap_cmim w=2.57u l=2.57u
XCD6 vss vss cap_cmim w=2.57u l=2.57u
XCD7 vss vss cap_cmim w=2.57u l=2.57u
XCD8 vss vss cap_cmim w=2.57u l=2.57u
XCD9 vss vss cap_cmim w=2.57u l=2.57u
XCD10 vss vss cap_cmim w=2.57u l=2.57u
XCD11 vss vss cap_cmim w=2.57u l=2.57u
XCD12 vss vss cap_cmim w=2.57u l=2.57u
XCD13 vss vss cap_cmim w=2.57u l=2.57u
XCD14 vss vss cap_cmim w=2.57u l=2.57u
XCD15 vss vss cap_cmim w=2.57u l=2.57u
XCD16 vss vss cap_cmim w=2.57u l=2.57u
XCD17 vss vss cap_cmim w=2.57u l=2.57u
XCD18 vss vss cap_cmim w=2.57u l=2.57u
XCD19 vss vss cap_cmim w=2.57u l=2.57u
XCD20 vss vss cap_cmim w=2.57u l=2.57u
XCD21 vss vss cap_cmim w=2.57u l=2.57u
XCD22 vss vss cap_cmim w=2.57u l=2.57u
XCD23 vss vss cap_cmim w=2.57u l=2.57u
XCD24 vss vss cap_cmim w=2.57u l=2.57u
XCD25 vss vss cap_cmim w=2.57u l=2.57u
XCD26 vss vss cap_cmim w=2.57u l=2.57u
XCD27 vss vss cap_cmim w=2.57u l=2.57u
XCD28 vss vss cap_cmim w=2.57u l=2.57u
XCD29 vss vss cap_cmim w=2.57u l=2.57u
XCD30 vss vss cap_cmim w=2.57u l=2.57u
XCD31 vss vss cap_cmim w=2.57u l=2.57u
XCD32 vss vss cap_cmim w=2.57u l=2.57u
XCD33 vss vss cap_cmim w=2.57u l=2.57u
XCD34 vss vss cap_cmim w=2.57u l=2.57u
XCD35 vss vss cap_cmim w=2.57u l=2.57u
XCD36 vss vss cap_cmim w=2.57u l=2.57u
XCD37 vss vss cap_cmim w=2.57u l=2.57u
XCD38 vss vss cap_cmim w=2.57u l=2.57u
XCD39 vss vss cap_cmim w=2.57u l=2.57u
XCD40 vss vss cap_cmim w=2.57u l=2.57u
XCD41 vss vss cap_cmim w=2.57u l=2.57u
XCD42 vss vss cap_cmim w=2.57u l=2.57u
XCD43 vss vss cap_cmim w=2.57u l=2.57u
XCD44 vss vss cap_cmim w=2.57u l=2.57u
XCD45 vss vss cap_cmim w=2.57u l=2.57u
XCD46 vss vss cap_cmim w=2.57u l=2.57u
XCD47 vss vss cap_cmim w=2.57u l=2.57u
XCD48 vss vss cap_cmim w=2.57u l=2.57u
XCD49 vss vss cap_cmim w=2.57u l=2.57u
XCD50 vss vss cap_cmim w=2.57u l=2.57u
XCD51 vss vss cap_cmim w=2.57u l=2.57u
XCD52 vss vss cap_cmim w=2.57u l=2.57u
XCD53 vss vss cap_cmim w=2.57u l=2.57u

.ends cdac_fine
