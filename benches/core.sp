* ==============================================================================
* core.sp      filter core multi-tone response on its own bias and clock
* ==============================================================================
* gmon = 1 runs the core as in the macro. gmon = 0 takes the transconductors
* off: the core's VDDG and VCM pins go to VSS and its VGB pin to VGB - VCM,
* so the baseband rests at VSS, no junction of the unpowered inverters is
* forward biased, and the switches keep their gate overdrive. Four spare
* transconductors then load the regulator in their place.

.param flo     = 8e8
.param gmon    = 1
.param atone   = 4.47m
.param fstep   = 2e6
.param twindow = {1/fstep}
.param ten     = 1n
.param trun    = 100n
.param tsettle = {trun + 200n}

.param ron     = {gmon > 0.5 ? 1m : 100meg}
.param roff    = {gmon > 0.5 ? 100meg : 1m}

.include ../cells/npf_clkgen.spice
.include ../cells/npf_bias.spice
.include ../cells/npf_core.spice
.include ../cells/npf_outstage.spice
.include clock.inc

Vdd    vdd 0 {vdd}

* ==============================================================================
* Controls
* ==============================================================================
* EN rises at ten and the LO starts at trun, once the bias has settled, as
* the sequencer would release it. d_cosim drives nothing at an operating
* point, so static levels through kit inverters stand in for it. Their DC
* values hold the macro in Settle for the transconductor probe below.
Vctl   vctl 0 {vdd}
VENS   ens  0 DC 0      PWL(0 {vdd} {ten} {vdd} {ten + 30p} 0)
VRUNS  runs 0 DC {vdd} PWL(0 {vdd} {trun} {vdd} {trun + 30p} 0)
XMENN  en   ens  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMENP  en   ens  vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
XMPREN pre  runb 0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMPREP pre  runb vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
XMRUNN runb runs 0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMRUNP runb runs vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1
XMLON  loen runs 0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XMLOP  loen runs vctl vctl sg13_lv_pmos w=2u l=0.13u ng=1

* ==============================================================================
* Clock generator and bias
* ==============================================================================
Xclkgen vdd 0 clk2x en loen lo1 lo2 lo3 lo4 loc clkseq npf_clkgen
Xbias   vdd 0 en pre vddg vddg vgb vgb vcm vbn pred prebd enb reps npf_bias

* ==============================================================================
* Multi-tone source
* ==============================================================================
* 26 tones at fLO +/- odd multiples of fstep, Schroeder phases, -40 dBm
* each. tp is the per-side EMF, so it equals the matched-load voltage.
VT01  t01  0    SIN(0 {atone} {flo-150e6}   0 0    0.00)
VT02  t02  t01  SIN(0 {atone} {flo-102e6}   0 0  346.15)
VT03  t03  t02  SIN(0 {atone} {flo-70e6}    0 0  318.46)
VT04  t04  t03  SIN(0 {atone} {flo-50e6}    0 0  276.92)
VT05  t05  t04  SIN(0 {atone} {flo-38e6}    0 0  221.54)
VT06  t06  t05  SIN(0 {atone} {flo-30e6}    0 0  152.31)
VT07  t07  t06  SIN(0 {atone} {flo-26e6}    0 0   69.23)
VT08  t08  t07  SIN(0 {atone} {flo-22e6}    0 0  332.31)
VT09  t09  t08  SIN(0 {atone} {flo-18e6}    0 0  221.54)
VT10  t10  t09  SIN(0 {atone} {flo-14e6}    0 0   96.92)
VT11  t11  t10  SIN(0 {atone} {flo-10e6}    0 0  318.46)
VT12  t12  t11  SIN(0 {atone} {flo-6e6}     0 0  166.15)
VT13  t13  t12  SIN(0 {atone} {flo-2e6}     0 0    0.00)
VT14  t14  t13  SIN(0 {atone} {flo+2e6}     0 0  180.00)
VT15  t15  t14  SIN(0 {atone} {flo+6e6}     0 0  346.15)
VT16  t16  t15  SIN(0 {atone} {flo+10e6}    0 0  138.46)
VT17  t17  t16  SIN(0 {atone} {flo+14e6}    0 0  276.92)
VT18  t18  t17  SIN(0 {atone} {flo+18e6}    0 0   41.54)
VT19  t19  t18  SIN(0 {atone} {flo+22e6}    0 0  152.31)
VT20  t20  t19  SIN(0 {atone} {flo+26e6}    0 0  249.23)
VT21  t21  t20  SIN(0 {atone} {flo+30e6}    0 0  332.31)
VT22  t22  t21  SIN(0 {atone} {flo+38e6}    0 0   41.54)
VT23  t23  t22  SIN(0 {atone} {flo+50e6}    0 0   96.92)
VT24  t24  t23  SIN(0 {atone} {flo+70e6}    0 0  138.46)
VT25  t25  t24  SIN(0 {atone} {flo+102e6}   0 0  166.15)
VT26  tp   t25  SIN(0 {atone} {flo+150e6}   0 0  180.00)
ETN   tn   0 tp 0 -1
RSP   tp   in_p 50
RSN   tn   in_n 50

* ==============================================================================
* Core and its rails
* ==============================================================================
* VGM carries the transconductors' supply current.
RGON   vddg  vddgm {ron}
VGM    vddgm vddgc 0
RGOFF  vddgc 0     {roff}
RCON   vcm   vcmc  {ron}
RCOFF  vcmc  0     {roff}
EVGBO  vgbo  0     vgb vcm 1
RBON   vgb   vgbc  {ron}
RBOFF  vgbo  vgbc  {roff}

XCORE  0 vddgc vgbc vcmc pred prebd enb in_p in_n lo1 lo2 lo3 lo4 loc
+      o1p o1m o2p o2m s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm reps npf_core

* A weak pull holds the baseband DC while the transconductors are off.
RB1IP  s1ip vcmc 10meg
RB1IM  s1im vcmc 10meg
RB1QP  s1qp vcmc 10meg
RB1QM  s1qm vcmc 10meg
RB2IP  s2ip vcmc 10meg
RB2IM  s2im vcmc 10meg
RB2QP  s2qp vcmc 10meg
RB2QM  s2qm vcmc 10meg

* regulator load while the core's transconductors are off
RLON   vddg  vddgl {roff}
RLOFF  vddgl 0     {ron}
ELCM   lcm   0     vcm 0 {1 - gmon}
XGML1  vddgl 0 lcm lcm lcm lcm npf_gm
XGML2  vddgl 0 lcm lcm lcm lcm npf_gm
XGML3  vddgl 0 lcm lcm lcm lcm npf_gm
XGML4  vddgl 0 lcm lcm lcm lcm npf_gm

* ==============================================================================
* Output stage and wiring
* ==============================================================================
Xout   vdd 0 vbn o1p o1m o2p o2m out_p out_n npf_outstage
CLP    out_p 0 0.5p
CLN    out_n 0 0.5p

* wire loads of npf_top
XCwlo1   lo1   0 cparasitic c=10f
XCwlo2   lo2   0 cparasitic c=10f
XCwlo3   lo3   0 cparasitic c=10f
XCwlo4   lo4   0 cparasitic c=10f
XCwloc   loc   0 cparasitic c=10f
XCwenb   enb   0 cparasitic c=10f
XCwo1p   o1p   0 cparasitic c=15f
XCwo1m   o1m   0 cparasitic c=15f
XCwo2p   o2p   0 cparasitic c=15f
XCwo2m   o2m   0 cparasitic c=15f
XCwinp   in_p  0 cparasitic c=20f
XCwinn   in_n  0 cparasitic c=20f
XCwoutp  out_p 0 cparasitic c=20f
XCwoutn  out_n 0 cparasitic c=20f
XCwvddg  vddgc 0 cparasitic c=10f
XCwvcm   vcmc  0 cparasitic c=10f
XCwvgb   vgbc  0 cparasitic c=10f
XCwvbn   vbn   0 cparasitic c=10f
XCwreps  reps  0 cparasitic c=10f

* ==============================================================================
* Transconductor probe
* ==============================================================================
* A spare npf_gm on copies of the core's VDDG and VCM, with its inputs and
* outputs held. Stepping the held voltages at the operating point gives g_m
* and g_out.
EPIP  pip  0 vcmc 0 1
EPIM  pim  0 vcmc 0 1
VPIP  pinp pip 0
VPIM  pinm pim 0
EPOP  pop  0 vcmc 0 1
EPOM  pom  0 vcmc 0 1
VPOP  pop  poutp 0
VPOM  pom  poutm 0
EVDDGP vddg_probe 0 vddgc 0 1
XGMPROBE vddg_probe 0 pinp pinm poutp poutm npf_gm

* constants for the post script
VFLO   flo_node  0 {flo}
VSTEP  step_node 0 {fstep}
VMODE  mode_node 0 {gmon}
RFLO   flo_node  0 1meg
RSTEP  step_node 0 1meg
RMODE  mode_node 0 1meg

.save v(tp) v(o1p) v(o1m) v(o2p) v(o2m) v(flo_node) v(step_node) v(mode_node)
.save v(vddgc) v(vcmc) v(vgbc) i(vgm) i(vpop) i(vpom) v(s1ip) v(xcore.xbank1_g1)

.tran 20p {tsettle+twindow} {tsettle} 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* transconductor probe in Settle
alter vpip dc=1m
alter vpim dc=-1m
op
let gm_ms    = 1e3*abs(i(vpop)-i(vpom))/2m
echo "gm_ms = $&gm_ms"
alter vpip dc=0
alter vpim dc=0
alter vpop dc=1m
alter vpom dc=-1m
op
let gout_ms = 1e3*abs(i(vpop)-i(vpom))/2m
echo "gout_ms = $&gout_ms"
alter vpop dc=0
alter vpom dc=0

* settled multi-tone transient
run
let vddg_v = mean(v(vddgc))
let vcm_v  = mean(v(vcmc))
let vgb_v  = mean(v(vgbc))
echo "vddg_v = $&vddg_v"
echo "vcm_v = $&vcm_v"
echo "vgb_v = $&vgb_v"
* time average, since the steps are not uniform
let energy = integ(v(vddgc)*i(vgm))
let last = length(energy) - 1
let pgm_mw = 1e3*energy[last]/(time[last] - time[0])
echo "gm_power_mw = $&pgm_mw"
let vbb = mean(v(s1ip))
echo "baseband_dc_v = $&vbb"
let gate = v(xcore.xbank1_g1)
let gate_high_v = vecmax(gate)
let gate_low_v = vecmin(gate)
let gate_channel_v = vecmax(gate) - vbb
echo "gate_high_v = $&gate_high_v"
echo "gate_low_v = $&gate_low_v"
echo "gate_channel_v = $&gate_channel_v"
linearize v(tp) v(o1p) v(o1m) v(o2p) v(o2m) v(flo_node) v(step_node) v(mode_node)
wrdata core_wave.txt v(tp) v(o1p) v(o1m) v(o2p) v(o2m) v(flo_node) v(step_node) v(mode_node)
.endc

.end
