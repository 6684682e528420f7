* ==============================================================================
* npf_top.spice      gonpathfilter macro
* ==============================================================================

.include npf_clkgen.spice
.include npf_bias.spice
.include npf_core.spice
.include npf_outstage.spice

.subckt npf_top VDD VSS IN_P IN_N OUT_P OUT_N CLK2X EN PRE LOEN CLKSEQ

Xclkgen  VDD VSS CLK2X EN LOEN LO1 LO2 LO3 LO4 LOC CLKSEQ npf_clkgen
Xbias    VDD VSS EN PRE VDDG VDDG VGB VGB VCM VBN PRED PREBD ENB REPS npf_bias
Xcore    VSS VDDG VGB VCM PRED PREBD ENB IN_P IN_N LO1 LO2 LO3 LO4 LOC
+        O1P O1M O2P O2M S1IP S1IM S1QP S1QM S2IP S2IM S2QP S2QM REPS npf_core
Xout     VDD VSS VBN O1P O1M O2P O2M OUT_P OUT_N npf_outstage

* wire loads between blocks
* LO lines from the drivers to the core's top edge, about 50 um; the
* core's extraction holds their runs to both banks
XCwlo1   LO1   VSS cparasitic c=10f
XCwlo2   LO2   VSS cparasitic c=10f
XCwlo3   LO3   VSS cparasitic c=10f
XCwlo4   LO4   VSS cparasitic c=10f
XCwloc   LOC   VSS cparasitic c=10f
* gate clamp enable to the core's edge
XCwenb   ENB   VSS cparasitic c=10f
* read-back lines to the output stage, about 100 um each
XCwo1p   O1P   VSS cparasitic c=15f
XCwo1m   O1M   VSS cparasitic c=15f
XCwo2p   O2P   VSS cparasitic c=15f
XCwo2m   O2M   VSS cparasitic c=15f
* input and output pins to the macro edge
XCwinp   IN_P  VSS cparasitic c=20f
XCwinn   IN_N  VSS cparasitic c=20f
XCwoutp  OUT_P VSS cparasitic c=20f
XCwoutn  OUT_N VSS cparasitic c=20f
* bias rails from the bias block to the core's edge
XCwvddg  VDDG  VSS cparasitic c=10f
XCwvcm   VCM   VSS cparasitic c=10f
XCwvgb   VGB   VSS cparasitic c=10f
XCwvbn   VBN   VSS cparasitic c=10f
XCwreps  REPS  VSS cparasitic c=10f

.ends npf_top
