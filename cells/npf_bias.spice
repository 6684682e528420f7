* ==== npf_bias.spice      bias, regulator and precharge drive ====

.subckt npf_bias VDD VSS EN PRE VDDG VDDGS VGB VGBS VCM VBN PRED PREBD ENB REPS

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMENP  ENB   EN    VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1  $ 15 clamps here and 8 gate clamps in the core
XMENN  ENB   EN    VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Start-up boost
* ------------------------------------------------------------------------------
* BOOST is high for about 70 ns after EN rises (40 to 80 ns over corners) and
* adds several times the normal tail current to both amplifiers, so they can
* slew the pass gate and the 18 pF behind VGB. Both are class A otherwise.
XRBD   EN    ENDEL VSS        rppd         w=0.5u l=130u       $ 70 kohm
XCBD   ENDEL VSS   cap_cmim w=32u l=32u                        $ 1.5 pF
XMBD1  ENDB  ENDEL VDD   VDD  sg13_lv_pmos w=0.5u l=0.5u  ng=1  $ slow input, small crowbar
XMBD2  ENDB  ENDEL VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1
XMBD3  BOOSTB ENDB VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBD4  BOOSTB ENDB BDN   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBD5  BDN   EN    VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBD6  BOOSTB EN   VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMBD7  BOOST BOOSTB VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMBD8  BOOST BOOSTB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Constant-gm core on rppd
* ------------------------------------------------------------------------------
* About 7.6 uA a branch at tt. The current follows T/R, which holds the
* weak-inversion g_m of the replica inverter in npf_core.
XMC1   NGATE NGATE VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1
XMC2   PGATE NGATE KSRC  VSS  sg13_lv_nmos w=16u  l=1u    ng=4  $ K = 4
XRC    KSRC  VSS   VSS        rppd         w=1u   l=44u
XMC3   NGATE PGATE VDD   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2  $ short, so PGATE stays light with 19 gates
XMC4   PGATE PGATE VDD   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2

* start-up, pulls PGATE down until the core carries current
XMS1   PGATE START VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1
XMS2   START ENB   VDD   VDD  sg13_lv_pmos w=0.3u l=4u    ng=1  $ weak pull-up
XMS3   START NGATE VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1  $ 7.6 uA against 1 to 3 uA
XMS4   START ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down clamps
XMD1   NGATE ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMD2   PGATE EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

XCwNG  NGATE VSS   cparasitic c=20f
XCwPG  PGATE VSS   cparasitic c=20f

* ------------------------------------------------------------------------------
* VDDG reference
* ------------------------------------------------------------------------------
* The replica inverter is in npf_core, at the centroid of the
* transconductors, and is fed through REPS. Each of its sixteen units takes
* one copy of the core current, so it runs at the transconductors' current
* density. Its supply is the VDDG that gives the target g_m.
* The copies are one instance with m = 16. The kit draws threshold and
* mobility per instance with a sigma of 1/sqrt(m W L), the same as for
* sixteen instances, and its one 2 nm length draw moves the current by
* 0.25% at tt, where sixteen draws would average to 0.06%. The 1.1 mV
* threshold sigma of XMC4, which all copies share, moves it by 1.6%, so
* the sigma of the REPS current goes from 1.70% to 1.72%. The simulator
* evaluates every instance in full, so one in place of sixteen shortens
* each run of the whole macro.
XMR    REPS  PGATE VDD   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2 m=16 $ sixteen copies of XMC4
XMD3   REPS  ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* VDDG regulator
* ------------------------------------------------------------------------------
* Symmetrical OTA, so the pass gate can swing close to VSS at ss_cold.
* VDDGS is the feedback input, joined to VDDG by the macro and opened by the
* loop-gain benches.
XMA0   ATAIL NGATE VSS   VSS  sg13_lv_nmos w=16u  l=1u    ng=4  $ 30 uA
XMA9   ATAIL NGATE ABST  VSS  sg13_lv_nmos w=12u  l=0.5u  ng=2  $ short, to keep NGATE light
XMA10  ABST  BOOST VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1

* The pair and the loads run in weak inversion. The input common mode is up
* to 0.97 V at ss_cold, and the pair's drains must stay in saturation.
XMA1   A1    REPS  ATAIL VSS  sg13_lv_nmos w=32u  l=0.5u  ng=8
XMA2   A2    VDDGS ATAIL VSS  sg13_lv_nmos w=32u  l=0.5u  ng=8
XMA3   A1    A1    VDD   VDD  sg13_lv_pmos w=32u  l=1u    ng=8
XMA4   A2    A2    VDD   VDD  sg13_lv_pmos w=32u  l=1u    ng=8
XMA5   A5    A1    VDD   VDD  sg13_lv_pmos w=32u  l=1u    ng=8
XMA6   PASSG A2    VDD   VDD  sg13_lv_pmos w=32u  l=1u    ng=8
XMA7   A5    A5    VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1
XMA8   PASSG A5    VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1
XCCOMP VDD   PASSG cap_cmim w=36.5u l=36.5u                   $ 2 pF, dominant pole

* The loop is compensated for the four transconductors it always carries.
* With none of them on VDDG the margin falls below 15 deg.
XMPASS VDDG  PASSG VDD   VDD  sg13_lv_pmos w=192u l=0.13u ng=48 $ 0.13 V drop at ss_cold
XCDEC  VDDG  VSS   cap_cmim w=80u l=80u                        $ 10 pF

* power-down clamps
XMD5   PASSG EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1
XMD6   VDDG  ENB   VSS   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
XMD7   A5    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD13  A1    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD14  A2    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* VCM buffer
* ------------------------------------------------------------------------------
* Half a signal inverter on VDDG with input and output joined. It sits at the
* trip point and drives the precharge gates with about 1/(2 g_m).
XMV1   VCM   VCM   VSS   VSS  sg13_lv_nmos w=40u  l=0.13u ng=8   $ 30 uA at tt
XMV2   VCM   VCM   VDDG  VDDG sg13_lv_pmos w=100u l=0.13u ng=20
XMD8   VCM   ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* VGB reference and buffer
* ------------------------------------------------------------------------------
* Replica switch at about 0.1 uA/um, some 60 mV below its own threshold.
* Its source sits 0.13 V under VCM at tt, so VGB lies some 0.2 V below the
* switch threshold and the switches start to conduct near the middle of the
* gate swing. XMG3 takes the core current, three quarters of it through
* XRGS, so the drop follows T, as the subthreshold slope does.
XMG1   GREF  PGATE VDD   VDD  sg13_lv_pmos w=2u   l=0.5u  ng=1  $ 1.9 uA
XMG2   GREF  GREF  GSRC  VSS  sg13_lv_nmos w=20u  l=0.13u ng=4  $ switch type, 5 um fingers
XRGS   VCM   GSRC  VSS        rppd         w=0.5u l=48u        $ 24.6 kohm
XMG3   GSRC  NGATE VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1  $ copy of XMC1, 7.6 uA
XMD9   GREF  ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* Follower with a 10:1 output mirror, so it can source the gate coupling
* behind R_g at start-up. VGBS is the feedback input, joined to VGB by the
* macro. The load is capacitive below about 15 MHz and R_g / 8 in parallel
* with the compensation resistor above. VGB sits 0.26 V below VDD at
* ss_cold, which leaves the output pMOS its headroom.
XMB0   BTAIL NGATE VSS   VSS  sg13_lv_nmos w=12u  l=1u    ng=3  $ 23 uA
XMB9   BTAIL NGATE BBST  VSS  sg13_lv_nmos w=18u  l=0.5u  ng=3
XMB10  BBST  BOOST VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1

XMB1   B1    VGBS  BTAIL VSS  sg13_lv_nmos w=16u  l=0.5u  ng=4
XMB2   B2    GREF  BTAIL VSS  sg13_lv_nmos w=16u  l=0.5u  ng=4
XMB3   B1    B1    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2
XMB4   B2    B2    VDD   VDD  sg13_lv_pmos w=8u   l=0.5u  ng=2
XMB5   B5    B1    VDD   VDD  sg13_lv_pmos w=80u  l=0.5u  ng=16
XMB6   VGB   B2    VDD   VDD  sg13_lv_pmos w=80u  l=0.5u  ng=16 $ wide for headroom at ss_cold
XMB7   B5    B5    VSS   VSS  sg13_lv_nmos w=20u  l=0.5u  ng=4
XMB8   VGB   B5    VSS   VSS  sg13_lv_nmos w=20u  l=0.5u  ng=4

* power-down clamps
XMD10  VGB   ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMD15  B1    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD16  B2    EN    VDD   VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD17  B5    ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ------------------------------------------------------------------------------
* VBN, constant-gm replica on rsil
* ------------------------------------------------------------------------------
* XMN1 is one twelfth of an output-stage device. g_m follows 1/R of rsil, so
* the stage's g_m R_L holds over temperature.
XMN1   VBNI  VBNI  VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XMN2   RPG   VBNI  RSRC  VSS  sg13_lv_nmos w=16u  l=0.13u ng=4  $ K = 4
XRN    RSRC  VSS   VSS        rsil         w=0.5u l=106u       $ 1.5 kohm, 67 uA at tt
XMN3   VBNI  RPG   VDD   VDD  sg13_lv_pmos w=16u  l=0.5u  ng=4
XMN4   RPG   RPG   VDD   VDD  sg13_lv_pmos w=16u  l=0.5u  ng=4

* VBN comes from its own diode outside the loop, at twice the current. The
* floating read-back nodes drag the stage's gates through C_c while the LO
* is gated, and the loop's positive feedback would raise the impedance.
XMN5   VBN   RPG   VDD   VDD  sg13_lv_pmos w=32u  l=0.5u  ng=8
XMN6   VBN   VBN   VSS   VSS  sg13_lv_nmos w=8u   l=0.13u ng=2

* start-up and power-down clamps
XMS5   RPG   START2 VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMS6   START2 ENB  VDD   VDD  sg13_lv_pmos w=0.3u l=4u    ng=1
XMS7   START2 VBNI VSS   VSS  sg13_lv_nmos w=0.5u l=0.5u  ng=1
XMS8   START2 ENB  VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD11  VBN   ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMD18  VBNI  ENB   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD12  RPG   EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------------------------
* Precharge drive
* ------------------------------------------------------------------------------
* Supplied from VDD and never gated, so PRED and PREBD follow PRE in
* power-down too.
XMP1   PREI  PRE   VDD   VDD  sg13_lv_pmos w=2u   l=0.13u ng=1
XMP2   PREI  PRE   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
XMP3   PRED  PREI  VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2  $ eight precharge gates, 0.3 pF
XMP4   PRED  PREI  VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1
XMP5   PREBD PRED  VDD   VDD  sg13_lv_pmos w=8u   l=0.13u ng=2
XMP6   PREBD PRED  VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1

* wire loads
XCwPRD  PRED  VSS  cparasitic c=40f
XCwPRB  PREBD VSS  cparasitic c=40f
XCwVDDG VDDG  VSS  cparasitic c=60f
XCwVCM  VCM   VSS  cparasitic c=60f
XCwVGB  VGB   VSS  cparasitic c=60f
XCwVBN  VBN   VSS  cparasitic c=30f

.ends npf_bias
