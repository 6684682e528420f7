* ==== npf_toy.spice      schematic of the finger merge case ====

.include npf_toy_pair.spice

.subckt npf_toy VSS VDD IN OUT BIAS REP
XA    VSS IN  OUT BIAS npf_toy_pair
XB    VSS OUT MID BIAS npf_toy_pair

* units on the same nets, one mismatch draw each
XU1   REP REP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XU2   REP REP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XU3   REP REP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XU4   REP REP VDD VDD sg13_lv_pmos w=4u  l=0.13u ng=1

XC1   OUT VSS cap_cmim w=10u l=10u
XR1   OUT IN  VSS rppd w=1u l=5u
XCwO  OUT VSS cparasitic c=5f
.ends npf_toy
