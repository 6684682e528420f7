* ==============================================================================
* loopstb.sp      VDDG regulator and VGB follower loop gains in the macro
* ==============================================================================
* The macro sits in Settle: bias on, baseband precharged, LO drivers resting
* high and LOC low. The co-simulated sequencer cannot serve here, because
* d_cosim drives nothing at an operating point and an Icarus image runs only
* once, so EN, PRE and LOEN come from static levels through kit inverters.
* The blocks are wired as npf_top wires them, except that each feedback
* input is joined to its rail through a bench source, which injects the test
* voltage where the rail drives a gate.

.param flo      = 8e8

.include ../cells/npf_top.spice
.include clock.inc

Vdd      vdd      0        {vdd}

* Settle levels: EN high, PRE high, LOEN low
Vpins    vpin     0        {vdd}
XMenn    en       0        0        0     sg13_lv_nmos w=1u l=0.13u ng=1
XMenp    en       0        vpin     vpin  sg13_lv_pmos w=2u l=0.13u ng=1
XMpren   pre      0        0        0     sg13_lv_nmos w=1u l=0.13u ng=1
XMprep   pre      0        vpin     vpin  sg13_lv_pmos w=2u l=0.13u ng=1
XMloenn  loen     vpin     0        0     sg13_lv_nmos w=1u l=0.13u ng=1
XMloenp  loen     vpin     vpin     vpin  sg13_lv_pmos w=2u l=0.13u ng=1

Rsp      in_p     0        50
Rsn      in_n     0        50

* ------------------------------------------------------------------------------
* Macro with its feedback inputs opened
* ------------------------------------------------------------------------------

Xclkgen  vdd 0 clk2x en loen lo1 lo2 lo3 lo4 loc clkseq npf_clkgen
Xbias    vdd 0 en pre vddg vddgs vgb vgbs vcm vbn pred prebd enb reps npf_bias
Xcore    0 vddg vgb vcm pred prebd enb in_p in_n lo1 lo2 lo3 lo4 loc
+        o1p o1m o2p o2m s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm reps npf_core
Xout     vdd 0 vbn o1p o1m o2p o2m out_p out_n npf_outstage

Vlpg     vddg     vddgs    0
Vlpb     vgb      vgbs     0

* wire loads of npf_top
XCwlo1   lo1      0        cparasitic c=10f
XCwlo2   lo2      0        cparasitic c=10f
XCwlo3   lo3      0        cparasitic c=10f
XCwlo4   lo4      0        cparasitic c=10f
XCwloc   loc      0        cparasitic c=10f
XCwenb   enb      0        cparasitic c=10f
XCwo1p   o1p      0        cparasitic c=15f
XCwo1m   o1m      0        cparasitic c=15f
XCwo2p   o2p      0        cparasitic c=15f
XCwo2m   o2m      0        cparasitic c=15f
XCwinp   in_p     0        cparasitic c=20f
XCwinn   in_n     0        cparasitic c=20f
XCwoutp  out_p    0        cparasitic c=20f
XCwoutn  out_n    0        cparasitic c=20f
XCwvddg  vddg     0        cparasitic c=10f
XCwvcm   vcm      0        cparasitic c=10f
XCwvgb   vgb      0        cparasitic c=10f
XCwvbn   vbn      0        cparasitic c=10f
XCwreps  reps     0        cparasitic c=10f

Clp      out_p    0        0.5p
Cln      out_n    0        0.5p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* pm_deg is the worse margin of the two loops, taken over every 0 dB
* crossing of each, and is printed only when both loops cross.

.control
op
let vddg_v = v(vddg)
let dropout_v = v(vdd) - v(vddg)
let vgb_v = v(vgb)
let vgb_headroom_v = v(vdd) - v(vgb)
echo "vddg_v = $&vddg_v"
echo "dropout_v = $&dropout_v"
let vcm_v = v(vcm)
echo "vgb_v = $&vgb_v"
echo "vcm_v = $&vcm_v"
echo "vgb_headroom_v = $&vgb_headroom_v"

set worst = 360
set missing = 0
foreach loop vddg vgb
  if $loop eq vddg
    alter @vlpg[acmag] = 1
    alter @vlpb[acmag] = 0
  else
    alter @vlpg[acmag] = 0
    alter @vlpb[acmag] = 1
  end
  ac dec 40 1e4 1e10
  let loopgain = -v($loop)/v({$loop}s)
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  let margin = 360
  let k = 1
  let n = length(gain_db)
  while k < n
    if gain_db[k-1] ge 0
      if gain_db[k] lt 0
        let part = gain_db[k-1]/(gain_db[k-1] - gain_db[k])
        let crossing_pm = 180 + phase_deg[k-1] + part*(phase_deg[k] - phase_deg[k-1])
        if crossing_pm < margin
          let margin = crossing_pm
          let ugf = frequency[k-1] + part*(frequency[k] - frequency[k-1])
        end
      end
    end
    let k = k + 1
  end
  if margin > 359
    echo "loopstb: the $loop loop gain never crosses 0 dB"
    set missing = 1
  else
    let ugf_mhz = real(ugf)/1e6
    let dc_db = gain_db[0]
    let margin = real(margin)
    echo "pm_{$loop}_deg = $&margin"
    echo "ugf_{$loop}_mhz = $&ugf_mhz"
    echo "loop_{$loop}_dc_db = $&dc_db"
    if margin < $worst
      set worst = "$&margin"
    end
  end
end
if $missing = 0
  echo "pm_deg = $worst"
end
.endc

.end
