* ==== npf_core.spice      two-section N-path filter core ====

.include npf_switchbank.spice
.include npf_gm.spice
.include npf_cbb.spice

.subckt npf_core VSS VDDG VGB VCM PRE PREB ENB IN_P IN_N LO1 LO2 LO3 LO4 LOC
+ O1P O1M O2P O2M S1IP S1IM S1QP S1QM S2IP S2IM S2QP S2QM REPS

* ------------------------------------------------------------------------------
* Switch banks
* ------------------------------------------------------------------------------
XBANK1  VSS VGB VCM PRE PREB ENB IN_P IN_N LO1 LO2 LO3 LO4
+       S1IP S1IM S1QP S1QM O1P O1M npf_switchbank
XBANK2  VSS VGB VCM PRE PREB ENB IN_P IN_N LO1 LO2 LO3 LO4
+       S2IP S2IM S2QP S2QM O2P O2M npf_switchbank

* ------------------------------------------------------------------------------
* Gate charge compensation
* ------------------------------------------------------------------------------
* The mean of the four LO lines falls by 3/4 VDD when the LO starts and
* rises by VDD at EN, while LOC steps the other way by VDD. Each half holds
* three C_c units, and its resistor with the LOC driver's 0.13 kohm gives the
* time constant of a gate network with its LO driver, so VGB carries no net
* current at LOEN. At EN the gates push a quarter of their charge into VGB.
XCCP1A  LOC   CP1  cap_cmim w=36.5u l=36.5u                $ C_c units
XCCP1B  LOC   CP1  cap_cmim w=36.5u l=36.5u
XCCP1C  LOC   CP1  cap_cmim w=36.5u l=36.5u
XRCP1   CP1   VGB  VSS rppd w=2u l=10.1u                   $ 1.34 kohm
XCCP2A  LOC   CP2  cap_cmim w=36.5u l=36.5u
XCCP2B  LOC   CP2  cap_cmim w=36.5u l=36.5u
XCCP2C  LOC   CP2  cap_cmim w=36.5u l=36.5u
XRCP2   CP2   VGB  VSS rppd w=2u l=10.1u

* ------------------------------------------------------------------------------
* Polyphase transconductors
* ------------------------------------------------------------------------------
* section 1, centre above fLO
XGM1IQ  VDDG VSS S1IP S1IM S1QP S1QM npf_gm
XGM1QI  VDDG VSS S1QP S1QM S1IM S1IP npf_gm

* section 2, centre below fLO
XGM2IQ  VDDG VSS S2IP S2IM S2QM S2QP npf_gm
XGM2QI  VDDG VSS S2QP S2QM S2IP S2IM npf_gm

* ------------------------------------------------------------------------------
* VDDG replica
* ------------------------------------------------------------------------------
* Sixteen units, each one eighth of a signal inverter in the same 5 um
* fingers, together two signal inverters. Each unit is its own instance,
* because a kit device takes one mismatch draw whatever its fingers or m,
* and its 2 nm length draw alone moves a unit's current by a few percent.
* The drawn core sets the units at the centroid of the eight
* transconductors of both sections.
XMRP01  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5  $ one eighth of XMP1
XMRP02  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP03  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP04  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP05  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP06  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP07  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP08  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP09  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP10  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP11  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP12  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP13  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP14  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP15  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5
XMRP16  REPO REPO REPS REPS sg13_lv_pmos w=25u l=0.13u ng=5

XMRN01  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2  $ one eighth of XMN1
XMRN02  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN03  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN04  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN05  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN06  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN07  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN08  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN09  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN10  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN11  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN12  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN13  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN14  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN15  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRN16  REPO REPO VSS  VSS  sg13_lv_nmos w=10u l=0.13u ng=2
XMRCL  REPO ENB  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ power-down clamp

* ------------------------------------------------------------------------------
* Baseband capacitors
* ------------------------------------------------------------------------------
XCBB  S1IP S1IM S1QP S1QM S2IP S2IM S2QP S2QM VSS npf_cbb

.ends npf_core
