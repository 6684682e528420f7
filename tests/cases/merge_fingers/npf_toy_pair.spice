* ==== npf_toy_pair.spice      two stacked nMOS of the merge case ====

.subckt npf_toy_pair VSS IN OUT BIAS
XM1  OUT IN   N   VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2  N   BIAS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
.ends npf_toy_pair
