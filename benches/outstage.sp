* npf_outstage gain at 800 MHz and 1 GHz and supply power

* ==== outstage.sp      output stage gain and power testbench ====

.include ../cells/npf_outstage.spice
.include ../cells/npf_bias.spice
.include ../cells/npf_core.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VBS   vbs  0 {vdd}
VEN   en   0 {vdd}
VPRE  pre  0 0

* The bias block has its own supply, so I(VDD) is the stage alone. The core
* carries the VDDG replica and loads the rails, with its LO lines resting high
* and its outputs apart from the stage's inputs.
XBIAS vbs 0 en pre vddg vddg vgb vgb vcm vbn pred prebd enb reps npf_bias
XCORE 0 vddg vgb vcm pred prebd enb cinp cinm vbs vbs vbs vbs 0
+     c1p c1m c2p c2m s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm reps npf_core
RCINP cinp 0 50
RCINM cinm 0 50

* ------------------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------------------
* Each input comes from an 8 um output switch, held on, whose far side is a
* baseband node at VCM. Section 2 is driven in opposite sign, so a stage that
* subtracts adds the two. The differential input O1 - O2 is then vs.
VS1P  b1p  vcm DC 0 AC  0.25
VS1M  b1m  vcm DC 0 AC -0.25
VS2P  b2p  vcm DC 0 AC -0.25
VS2M  b2m  vcm DC 0 AC  0.25
XSW1P o1p  vdd b1p 0 sg13_lv_nmos w=8u l=0.13u ng=2
XSW1M o1m  vdd b1m 0 sg13_lv_nmos w=8u l=0.13u ng=2
XSW2P o2p  vdd b2p 0 sg13_lv_nmos w=8u l=0.13u ng=2
XSW2M o2m  vdd b2m 0 sg13_lv_nmos w=8u l=0.13u ng=2
XCw1P o1p  0 cparasitic c=15f
XCw1M o1m  0 cparasitic c=15f
XCw2P o2p  0 cparasitic c=15f
XCw2M o2m  0 cparasitic c=15f

* ------------------------------------------------------------------------------
* Stage and load
* ------------------------------------------------------------------------------
XOUT  vdd 0 vbn o1p o1m o2p o2m outp outn npf_outstage
XCLP  outp 0 cap_cmim w=18.3u l=18.3u
XCLN  outn 0 cap_cmim w=18.3u l=18.3u

.control
op
let power_mw = -i(VDD) * v(vdd) * 1e3
let out_dc_v = v(outp)
echo "power_mw = $&power_mw"
echo "out_dc_v = $&out_dc_v"

ac lin 3 6e8 1e9
let diff_in = (v(o1p) - v(o1m)) - (v(o2p) - v(o2m))
let stage_db = db((v(outp) - v(outn)) / diff_in)
let gain_800_db  = stage_db[1]
let gain_1000_db = stage_db[2]
echo "gain_800_db = $&gain_800_db"
echo "gain_1000_db = $&gain_1000_db"
.endc

.end
