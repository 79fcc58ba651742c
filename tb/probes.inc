* nodes that the stress figures read
.save v(vdd) v(vout) v(en) v(ready) v(xdut.enb) v(xdut.clamp) v(xdut.phase) i(vdd) i(vsense) @c.xcload.c1[i]
.save v(xdut.xpump.n1) v(xdut.xpump.n2) i(v.xdut.xpump.vreturn)
.save v(xdut.pla_sega) v(xdut.plb_sega) v(xdut.ph1_sega) v(xdut.ph2_sega) v(xdut.ph1n_sega) v(xdut.ph2n_sega)
.save v(xdut.pla_segb) v(xdut.plb_segb) v(xdut.ph1_segb) v(xdut.ph2_segb) v(xdut.ph1n_segb) v(xdut.ph2n_segb)
.save v(xdut.xpump.s1a_a) v(xdut.xpump.s1a_b) v(xdut.xpump.xarray.s1a_gna) v(xdut.xpump.xarray.s1a_gnb) v(xdut.xpump.xarray.s1a_gpa) v(xdut.xpump.xarray.s1a_gpb) v(xdut.xpump.xarray.s1a_cm)
.save v(xdut.xpump.s1b1_a) v(xdut.xpump.s1b1_b) v(xdut.xpump.xarray.s1b1_gna) v(xdut.xpump.xarray.s1b1_gnb) v(xdut.xpump.xarray.s1b1_gpa) v(xdut.xpump.xarray.s1b1_gpb) v(xdut.xpump.xarray.s1b1_cm)
.save v(xdut.xpump.s1b2_a) v(xdut.xpump.s1b2_b) v(xdut.xpump.xarray.s1b2_gna) v(xdut.xpump.xarray.s1b2_gnb) v(xdut.xpump.xarray.s1b2_gpa) v(xdut.xpump.xarray.s1b2_gpb) v(xdut.xpump.xarray.s1b2_cm)
.save v(xdut.xpump.s1b3_a) v(xdut.xpump.s1b3_b) v(xdut.xpump.xarray.s1b3_gna) v(xdut.xpump.xarray.s1b3_gnb) v(xdut.xpump.xarray.s1b3_gpa) v(xdut.xpump.xarray.s1b3_gpb) v(xdut.xpump.xarray.s1b3_cm)
.save v(xdut.xpump.s2a_a) v(xdut.xpump.s2a_b) v(xdut.xpump.xarray.s2a_gna) v(xdut.xpump.xarray.s2a_gnb) v(xdut.xpump.xarray.s2a_gpa) v(xdut.xpump.xarray.s2a_gpb) v(xdut.xpump.xarray.s2a_cm)
.save v(xdut.xpump.s2b1_a) v(xdut.xpump.s2b1_b) v(xdut.xpump.xarray.s2b1_gna) v(xdut.xpump.xarray.s2b1_gnb) v(xdut.xpump.xarray.s2b1_gpa) v(xdut.xpump.xarray.s2b1_gpb) v(xdut.xpump.xarray.s2b1_cm)
.save v(xdut.xpump.s2b2_a) v(xdut.xpump.s2b2_b) v(xdut.xpump.xarray.s2b2_gna) v(xdut.xpump.xarray.s2b2_gnb) v(xdut.xpump.xarray.s2b2_gpa) v(xdut.xpump.xarray.s2b2_gpb) v(xdut.xpump.xarray.s2b2_cm)
.save v(xdut.xpump.s2b3_a) v(xdut.xpump.s2b3_b) v(xdut.xpump.xarray.s2b3_gna) v(xdut.xpump.xarray.s2b3_gnb) v(xdut.xpump.xarray.s2b3_gpa) v(xdut.xpump.xarray.s2b3_gpb) v(xdut.xpump.xarray.s2b3_cm)
.save v(xdut.xpump.s3a_a) v(xdut.xpump.s3a_b) v(xdut.xpump.xarray.s3a_gna) v(xdut.xpump.xarray.s3a_gnb) v(xdut.xpump.xarray.s3a_gpa) v(xdut.xpump.xarray.s3a_gpb) v(xdut.xpump.xarray.s3a_cm)
.save v(xdut.xpump.s3b1_a) v(xdut.xpump.s3b1_b) v(xdut.xpump.xarray.s3b1_gna) v(xdut.xpump.xarray.s3b1_gnb) v(xdut.xpump.xarray.s3b1_gpa) v(xdut.xpump.xarray.s3b1_gpb) v(xdut.xpump.xarray.s3b1_cm)
.save v(xdut.xpump.s3b2_a) v(xdut.xpump.s3b2_b) v(xdut.xpump.xarray.s3b2_gna) v(xdut.xpump.xarray.s3b2_gnb) v(xdut.xpump.xarray.s3b2_gpa) v(xdut.xpump.xarray.s3b2_gpb) v(xdut.xpump.xarray.s3b2_cm)
.save v(xdut.xpump.s3b3_a) v(xdut.xpump.s3b3_b) v(xdut.xpump.xarray.s3b3_gna) v(xdut.xpump.xarray.s3b3_gnb) v(xdut.xpump.xarray.s3b3_gpa) v(xdut.xpump.xarray.s3b3_gpb) v(xdut.xpump.xarray.s3b3_cm)
.save @q.xdut.xpump.xq1a_a.qpnpmpa[ic] @q.xdut.xpump.xq1a_b.qpnpmpa[ic] @q.xdut.xpump.xq1b1_a.qpnpmpa[ic] @q.xdut.xpump.xq1b1_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq1b2_a.qpnpmpa[ic] @q.xdut.xpump.xq1b2_b.qpnpmpa[ic] @q.xdut.xpump.xq1b3_a.qpnpmpa[ic] @q.xdut.xpump.xq1b3_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq2a_a.qpnpmpa[ic] @q.xdut.xpump.xq2a_b.qpnpmpa[ic] @q.xdut.xpump.xq2b1_a.qpnpmpa[ic] @q.xdut.xpump.xq2b1_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq2b2_a.qpnpmpa[ic] @q.xdut.xpump.xq2b2_b.qpnpmpa[ic] @q.xdut.xpump.xq2b3_a.qpnpmpa[ic] @q.xdut.xpump.xq2b3_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq3a_a.qpnpmpa[ic] @q.xdut.xpump.xq3a_b.qpnpmpa[ic] @q.xdut.xpump.xq3b1_a.qpnpmpa[ic] @q.xdut.xpump.xq3b1_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq3b2_a.qpnpmpa[ic] @q.xdut.xpump.xq3b2_b.qpnpmpa[ic] @q.xdut.xpump.xq3b3_a.qpnpmpa[ic] @q.xdut.xpump.xq3b3_b.qpnpmpa[ic]
