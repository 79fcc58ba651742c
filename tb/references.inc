* reference switches, biased through copies of the pump's nodes, whose thresholds stand in for the
* switches' own: device probes do not survive extraction, and the copies draw nothing from the pump
ecopy_in1 ref_in1 0 vdd 0 1
ecopy_in2 ref_in2 0 xpump.n1 0 1
ecopy_in3 ref_in3 0 xpump.n2 0 1
ecopy_out1 ref_out1 0 xpump.n1 0 1
ecopy_out2 ref_out2 0 xpump.n2 0 1
ecopy_out3 ref_out3 0 vout 0 1
ecopy_1a_a ref_1a_a 0 xpump.s1a_a 0 1
ecopy_1a_gna ref_1a_gna 0 xpump.xarray.s1a_gna 0 1
ecopy_1a_gpa ref_1a_gpa 0 xpump.xarray.s1a_gpa 0 1
xref_1a_na ref_1a_a ref_1a_gna ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1a_pa ref_out1 ref_1a_gpa ref_1a_a ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1a_b ref_1a_b 0 xpump.s1a_b 0 1
ecopy_1a_gnb ref_1a_gnb 0 xpump.xarray.s1a_gnb 0 1
ecopy_1a_gpb ref_1a_gpb 0 xpump.xarray.s1a_gpb 0 1
xref_1a_nb ref_1a_b ref_1a_gnb ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1a_pb ref_out1 ref_1a_gpb ref_1a_b ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1b1_a ref_1b1_a 0 xpump.s1b1_a 0 1
ecopy_1b1_gna ref_1b1_gna 0 xpump.xarray.s1b1_gna 0 1
ecopy_1b1_gpa ref_1b1_gpa 0 xpump.xarray.s1b1_gpa 0 1
xref_1b1_na ref_1b1_a ref_1b1_gna ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1b1_pa ref_out1 ref_1b1_gpa ref_1b1_a ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1b1_b ref_1b1_b 0 xpump.s1b1_b 0 1
ecopy_1b1_gnb ref_1b1_gnb 0 xpump.xarray.s1b1_gnb 0 1
ecopy_1b1_gpb ref_1b1_gpb 0 xpump.xarray.s1b1_gpb 0 1
xref_1b1_nb ref_1b1_b ref_1b1_gnb ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1b1_pb ref_out1 ref_1b1_gpb ref_1b1_b ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1b2_a ref_1b2_a 0 xpump.s1b2_a 0 1
ecopy_1b2_gna ref_1b2_gna 0 xpump.xarray.s1b2_gna 0 1
ecopy_1b2_gpa ref_1b2_gpa 0 xpump.xarray.s1b2_gpa 0 1
xref_1b2_na ref_1b2_a ref_1b2_gna ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1b2_pa ref_out1 ref_1b2_gpa ref_1b2_a ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1b2_b ref_1b2_b 0 xpump.s1b2_b 0 1
ecopy_1b2_gnb ref_1b2_gnb 0 xpump.xarray.s1b2_gnb 0 1
ecopy_1b2_gpb ref_1b2_gpb 0 xpump.xarray.s1b2_gpb 0 1
xref_1b2_nb ref_1b2_b ref_1b2_gnb ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1b2_pb ref_out1 ref_1b2_gpb ref_1b2_b ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1b3_a ref_1b3_a 0 xpump.s1b3_a 0 1
ecopy_1b3_gna ref_1b3_gna 0 xpump.xarray.s1b3_gna 0 1
ecopy_1b3_gpa ref_1b3_gpa 0 xpump.xarray.s1b3_gpa 0 1
xref_1b3_na ref_1b3_a ref_1b3_gna ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1b3_pa ref_out1 ref_1b3_gpa ref_1b3_a ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_1b3_b ref_1b3_b 0 xpump.s1b3_b 0 1
ecopy_1b3_gnb ref_1b3_gnb 0 xpump.xarray.s1b3_gnb 0 1
ecopy_1b3_gpb ref_1b3_gpb 0 xpump.xarray.s1b3_gpb 0 1
xref_1b3_nb ref_1b3_b ref_1b3_gnb ref_in1 ref_in1 sg13_hv_nmos w=10u l=0.6u ng=2
xref_1b3_pb ref_out1 ref_1b3_gpb ref_1b3_b ref_out1 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2a_a ref_2a_a 0 xpump.s2a_a 0 1
ecopy_2a_gna ref_2a_gna 0 xpump.xarray.s2a_gna 0 1
ecopy_2a_gpa ref_2a_gpa 0 xpump.xarray.s2a_gpa 0 1
xref_2a_na ref_2a_a ref_2a_gna ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2a_pa ref_out2 ref_2a_gpa ref_2a_a ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2a_b ref_2a_b 0 xpump.s2a_b 0 1
ecopy_2a_gnb ref_2a_gnb 0 xpump.xarray.s2a_gnb 0 1
ecopy_2a_gpb ref_2a_gpb 0 xpump.xarray.s2a_gpb 0 1
xref_2a_nb ref_2a_b ref_2a_gnb ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2a_pb ref_out2 ref_2a_gpb ref_2a_b ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2b1_a ref_2b1_a 0 xpump.s2b1_a 0 1
ecopy_2b1_gna ref_2b1_gna 0 xpump.xarray.s2b1_gna 0 1
ecopy_2b1_gpa ref_2b1_gpa 0 xpump.xarray.s2b1_gpa 0 1
xref_2b1_na ref_2b1_a ref_2b1_gna ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2b1_pa ref_out2 ref_2b1_gpa ref_2b1_a ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2b1_b ref_2b1_b 0 xpump.s2b1_b 0 1
ecopy_2b1_gnb ref_2b1_gnb 0 xpump.xarray.s2b1_gnb 0 1
ecopy_2b1_gpb ref_2b1_gpb 0 xpump.xarray.s2b1_gpb 0 1
xref_2b1_nb ref_2b1_b ref_2b1_gnb ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2b1_pb ref_out2 ref_2b1_gpb ref_2b1_b ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2b2_a ref_2b2_a 0 xpump.s2b2_a 0 1
ecopy_2b2_gna ref_2b2_gna 0 xpump.xarray.s2b2_gna 0 1
ecopy_2b2_gpa ref_2b2_gpa 0 xpump.xarray.s2b2_gpa 0 1
xref_2b2_na ref_2b2_a ref_2b2_gna ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2b2_pa ref_out2 ref_2b2_gpa ref_2b2_a ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2b2_b ref_2b2_b 0 xpump.s2b2_b 0 1
ecopy_2b2_gnb ref_2b2_gnb 0 xpump.xarray.s2b2_gnb 0 1
ecopy_2b2_gpb ref_2b2_gpb 0 xpump.xarray.s2b2_gpb 0 1
xref_2b2_nb ref_2b2_b ref_2b2_gnb ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2b2_pb ref_out2 ref_2b2_gpb ref_2b2_b ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2b3_a ref_2b3_a 0 xpump.s2b3_a 0 1
ecopy_2b3_gna ref_2b3_gna 0 xpump.xarray.s2b3_gna 0 1
ecopy_2b3_gpa ref_2b3_gpa 0 xpump.xarray.s2b3_gpa 0 1
xref_2b3_na ref_2b3_a ref_2b3_gna ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2b3_pa ref_out2 ref_2b3_gpa ref_2b3_a ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_2b3_b ref_2b3_b 0 xpump.s2b3_b 0 1
ecopy_2b3_gnb ref_2b3_gnb 0 xpump.xarray.s2b3_gnb 0 1
ecopy_2b3_gpb ref_2b3_gpb 0 xpump.xarray.s2b3_gpb 0 1
xref_2b3_nb ref_2b3_b ref_2b3_gnb ref_in2 ref_in2 sg13_hv_nmos w=10u l=0.6u ng=2
xref_2b3_pb ref_out2 ref_2b3_gpb ref_2b3_b ref_out2 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3a_a ref_3a_a 0 xpump.s3a_a 0 1
ecopy_3a_gna ref_3a_gna 0 xpump.xarray.s3a_gna 0 1
ecopy_3a_gpa ref_3a_gpa 0 xpump.xarray.s3a_gpa 0 1
xref_3a_na ref_3a_a ref_3a_gna ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3a_pa ref_out3 ref_3a_gpa ref_3a_a ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3a_b ref_3a_b 0 xpump.s3a_b 0 1
ecopy_3a_gnb ref_3a_gnb 0 xpump.xarray.s3a_gnb 0 1
ecopy_3a_gpb ref_3a_gpb 0 xpump.xarray.s3a_gpb 0 1
xref_3a_nb ref_3a_b ref_3a_gnb ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3a_pb ref_out3 ref_3a_gpb ref_3a_b ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3b1_a ref_3b1_a 0 xpump.s3b1_a 0 1
ecopy_3b1_gna ref_3b1_gna 0 xpump.xarray.s3b1_gna 0 1
ecopy_3b1_gpa ref_3b1_gpa 0 xpump.xarray.s3b1_gpa 0 1
xref_3b1_na ref_3b1_a ref_3b1_gna ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3b1_pa ref_out3 ref_3b1_gpa ref_3b1_a ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3b1_b ref_3b1_b 0 xpump.s3b1_b 0 1
ecopy_3b1_gnb ref_3b1_gnb 0 xpump.xarray.s3b1_gnb 0 1
ecopy_3b1_gpb ref_3b1_gpb 0 xpump.xarray.s3b1_gpb 0 1
xref_3b1_nb ref_3b1_b ref_3b1_gnb ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3b1_pb ref_out3 ref_3b1_gpb ref_3b1_b ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3b2_a ref_3b2_a 0 xpump.s3b2_a 0 1
ecopy_3b2_gna ref_3b2_gna 0 xpump.xarray.s3b2_gna 0 1
ecopy_3b2_gpa ref_3b2_gpa 0 xpump.xarray.s3b2_gpa 0 1
xref_3b2_na ref_3b2_a ref_3b2_gna ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3b2_pa ref_out3 ref_3b2_gpa ref_3b2_a ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3b2_b ref_3b2_b 0 xpump.s3b2_b 0 1
ecopy_3b2_gnb ref_3b2_gnb 0 xpump.xarray.s3b2_gnb 0 1
ecopy_3b2_gpb ref_3b2_gpb 0 xpump.xarray.s3b2_gpb 0 1
xref_3b2_nb ref_3b2_b ref_3b2_gnb ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3b2_pb ref_out3 ref_3b2_gpb ref_3b2_b ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3b3_a ref_3b3_a 0 xpump.s3b3_a 0 1
ecopy_3b3_gna ref_3b3_gna 0 xpump.xarray.s3b3_gna 0 1
ecopy_3b3_gpa ref_3b3_gpa 0 xpump.xarray.s3b3_gpa 0 1
xref_3b3_na ref_3b3_a ref_3b3_gna ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3b3_pa ref_out3 ref_3b3_gpa ref_3b3_a ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
ecopy_3b3_b ref_3b3_b 0 xpump.s3b3_b 0 1
ecopy_3b3_gnb ref_3b3_gnb 0 xpump.xarray.s3b3_gnb 0 1
ecopy_3b3_gpb ref_3b3_gpb 0 xpump.xarray.s3b3_gpb 0 1
xref_3b3_nb ref_3b3_b ref_3b3_gnb ref_in3 ref_in3 sg13_hv_nmos w=10u l=0.6u ng=2
xref_3b3_pb ref_out3 ref_3b3_gpb ref_3b3_b ref_out3 sg13_hv_pmos w=24u l=0.5u ng=4
