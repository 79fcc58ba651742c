* nodes that the stress figures read
.save v(vdd) v(vout) v(en) v(xdut.enb) v(xdut.phase) i(vdd) i(vsense) @c.xcload.c1[i]
.save v(xdut.xpump.n1) v(xdut.xpump.n2)
.save v(xdut.pla_sega) v(xdut.plb_sega) v(xdut.ph1_sega) v(xdut.ph2_sega) v(xdut.ph1n_sega) v(xdut.ph2n_sega)
.save v(xdut.pla_segb) v(xdut.plb_segb) v(xdut.ph1_segb) v(xdut.ph2_segb) v(xdut.ph1n_segb) v(xdut.ph2n_segb)
.save v(xdut.xpump.s1a_a) v(xdut.xpump.s1a_b) v(xdut.xpump.xs1a.gna) v(xdut.xpump.xs1a.gnb) v(xdut.xpump.xs1a.gpa) v(xdut.xpump.xs1a.gpb)
.save v(xdut.xpump.s1b1_a) v(xdut.xpump.s1b1_b) v(xdut.xpump.xs1b1.gna) v(xdut.xpump.xs1b1.gnb) v(xdut.xpump.xs1b1.gpa) v(xdut.xpump.xs1b1.gpb)
.save v(xdut.xpump.s1b2_a) v(xdut.xpump.s1b2_b) v(xdut.xpump.xs1b2.gna) v(xdut.xpump.xs1b2.gnb) v(xdut.xpump.xs1b2.gpa) v(xdut.xpump.xs1b2.gpb)
.save v(xdut.xpump.s1b3_a) v(xdut.xpump.s1b3_b) v(xdut.xpump.xs1b3.gna) v(xdut.xpump.xs1b3.gnb) v(xdut.xpump.xs1b3.gpa) v(xdut.xpump.xs1b3.gpb)
.save v(xdut.xpump.s2a_a) v(xdut.xpump.s2a_b) v(xdut.xpump.xs2a.gna) v(xdut.xpump.xs2a.gnb) v(xdut.xpump.xs2a.gpa) v(xdut.xpump.xs2a.gpb)
.save v(xdut.xpump.s2b1_a) v(xdut.xpump.s2b1_b) v(xdut.xpump.xs2b1.gna) v(xdut.xpump.xs2b1.gnb) v(xdut.xpump.xs2b1.gpa) v(xdut.xpump.xs2b1.gpb)
.save v(xdut.xpump.s2b2_a) v(xdut.xpump.s2b2_b) v(xdut.xpump.xs2b2.gna) v(xdut.xpump.xs2b2.gnb) v(xdut.xpump.xs2b2.gpa) v(xdut.xpump.xs2b2.gpb)
.save v(xdut.xpump.s2b3_a) v(xdut.xpump.s2b3_b) v(xdut.xpump.xs2b3.gna) v(xdut.xpump.xs2b3.gnb) v(xdut.xpump.xs2b3.gpa) v(xdut.xpump.xs2b3.gpb)
.save v(xdut.xpump.s3a_a) v(xdut.xpump.s3a_b) v(xdut.xpump.xs3a.gna) v(xdut.xpump.xs3a.gnb) v(xdut.xpump.xs3a.gpa) v(xdut.xpump.xs3a.gpb)
.save v(xdut.xpump.s3b1_a) v(xdut.xpump.s3b1_b) v(xdut.xpump.xs3b1.gna) v(xdut.xpump.xs3b1.gnb) v(xdut.xpump.xs3b1.gpa) v(xdut.xpump.xs3b1.gpb)
.save v(xdut.xpump.s3b2_a) v(xdut.xpump.s3b2_b) v(xdut.xpump.xs3b2.gna) v(xdut.xpump.xs3b2.gnb) v(xdut.xpump.xs3b2.gpa) v(xdut.xpump.xs3b2.gpb)
.save v(xdut.xpump.s3b3_a) v(xdut.xpump.s3b3_b) v(xdut.xpump.xs3b3.gna) v(xdut.xpump.xs3b3.gnb) v(xdut.xpump.xs3b3.gpa) v(xdut.xpump.xs3b3.gpb)
.save @q.xdut.xpump.xq1a_a.qpnpmpa[ic] @q.xdut.xpump.xq1a_b.qpnpmpa[ic] @q.xdut.xpump.xq1b1_a.qpnpmpa[ic] @q.xdut.xpump.xq1b1_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq1b2_a.qpnpmpa[ic] @q.xdut.xpump.xq1b2_b.qpnpmpa[ic] @q.xdut.xpump.xq1b3_a.qpnpmpa[ic] @q.xdut.xpump.xq1b3_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq2a_a.qpnpmpa[ic] @q.xdut.xpump.xq2a_b.qpnpmpa[ic] @q.xdut.xpump.xq2b1_a.qpnpmpa[ic] @q.xdut.xpump.xq2b1_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq2b2_a.qpnpmpa[ic] @q.xdut.xpump.xq2b2_b.qpnpmpa[ic] @q.xdut.xpump.xq2b3_a.qpnpmpa[ic] @q.xdut.xpump.xq2b3_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq3a_a.qpnpmpa[ic] @q.xdut.xpump.xq3a_b.qpnpmpa[ic] @q.xdut.xpump.xq3b1_a.qpnpmpa[ic] @q.xdut.xpump.xq3b1_b.qpnpmpa[ic]
.save @q.xdut.xpump.xq3b2_a.qpnpmpa[ic] @q.xdut.xpump.xq3b2_b.qpnpmpa[ic] @q.xdut.xpump.xq3b3_a.qpnpmpa[ic] @q.xdut.xpump.xq3b3_b.qpnpmpa[ic]
.save @n.xdut.xpump.xs3a.xmpa.nsg13_hv_pmos[ids] @n.xdut.xpump.xs3a.xmpb.nsg13_hv_pmos[ids]
.save @n.xdut.xpump.xs3b1.xmpa.nsg13_hv_pmos[ids] @n.xdut.xpump.xs3b1.xmpb.nsg13_hv_pmos[ids]
.save @n.xdut.xpump.xs3b2.xmpa.nsg13_hv_pmos[ids] @n.xdut.xpump.xs3b2.xmpb.nsg13_hv_pmos[ids]
.save @n.xdut.xpump.xs3b3.xmpa.nsg13_hv_pmos[ids] @n.xdut.xpump.xs3b3.xmpb.nsg13_hv_pmos[ids]
