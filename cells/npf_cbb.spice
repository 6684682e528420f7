* ==== npf_cbb.spice      baseband capacitor arrays of both sections ====

.subckt npf_cbb S1IP S1IM S1QP S1QM S2IP S2IM S2QP S2QM VSS
* Each C_d is 24 units of 1.04 pF (25 pF). Half the units face each way,
* so the bottom-plate load is the same on P and M.

* section 1 I
XC1I01  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I02  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I03  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I04  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I05  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I06  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I07  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I08  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I09  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I10  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I11  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I12  S1IP  S1IM  cap_cmim w=26.3u l=26.3u
XC1I13  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I14  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I15  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I16  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I17  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I18  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I19  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I20  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I21  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I22  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I23  S1IM  S1IP  cap_cmim w=26.3u l=26.3u
XC1I24  S1IM  S1IP  cap_cmim w=26.3u l=26.3u

* section 1 Q
XC1Q01  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q02  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q03  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q04  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q05  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q06  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q07  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q08  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q09  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q10  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q11  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q12  S1QP  S1QM  cap_cmim w=26.3u l=26.3u
XC1Q13  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q14  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q15  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q16  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q17  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q18  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q19  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q20  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q21  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q22  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q23  S1QM  S1QP  cap_cmim w=26.3u l=26.3u
XC1Q24  S1QM  S1QP  cap_cmim w=26.3u l=26.3u

* section 2 I
XC2I01  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I02  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I03  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I04  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I05  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I06  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I07  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I08  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I09  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I10  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I11  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I12  S2IP  S2IM  cap_cmim w=26.3u l=26.3u
XC2I13  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I14  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I15  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I16  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I17  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I18  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I19  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I20  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I21  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I22  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I23  S2IM  S2IP  cap_cmim w=26.3u l=26.3u
XC2I24  S2IM  S2IP  cap_cmim w=26.3u l=26.3u

* section 2 Q
XC2Q01  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q02  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q03  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q04  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q05  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q06  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q07  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q08  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q09  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q10  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q11  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q12  S2QP  S2QM  cap_cmim w=26.3u l=26.3u
XC2Q13  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q14  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q15  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q16  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q17  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q18  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q19  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q20  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q21  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q22  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q23  S2QM  S2QP  cap_cmim w=26.3u l=26.3u
XC2Q24  S2QM  S2QP  cap_cmim w=26.3u l=26.3u

.ends npf_cbb
