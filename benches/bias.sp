* npf_bias start-up, power-down and loop gains with their real loads

* ==== bias.sp      bias start-up, power-down and loop testbench ====

.include ../cells/npf_bias.spice
.include ../cells/npf_core.spice
.include ../cells/npf_outstage.spice

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
VDD   vdd  0 {vdd}
VDRV  vdrv 0 {vdd}
VOUT  vout 0 {vdd}

* EN rises at 1 ns and falls at 300 ns. The DC value holds EN high for the
* operating point of the loop-gain run. The drivers and the output stage have
* their own supplies, so I(VDD) is the block and the transconductors on VDDG.
VENS  ens 0 DC {vdd} PWL(0 0 1n 0 1.05n {vdd} 300n {vdd} 300.05n 0)
XEN1P enb1 ens  vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XEN1N enb1 ens  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XEN2P en   enb1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XEN2N en   enb1 0    0    sg13_lv_nmos w=1u l=0.13u ng=1

* PRE stays high, as in Settle and power-down
XPREP pre  0    vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
XPREN pre  0    0    0    sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------
* The feedback inputs are joined through 0 V sources, which carry the
* injection of the loop-gain runs.
XBIAS vdd 0 en pre vddg vddgs vgb vgbs vcm vbn pred prebd enb reps npf_bias
VLPG  vddg vddgs 0
VLPB  vgb  vgbs  0

* The gated LO drivers rest high in Settle, so LO1 to LO4 sit at VDD and
* LOC at VSS.
XCORE 0 vddg vgb vcm pred prebd enb inp inm vdd vdd vdd vdd 0
+     o1p o1m o2p o2m s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm reps npf_core

* uic starts every capacitor empty, so with the LO inputs at VDD the switch
* gates start high and discharge into VGB, as when EN rises and the drivers
* leave their power-down low.
RINP  inp 0 50
RINM  inm 0 50

XOUT  vout 0 vbn o1p o1m o2p o2m outp outn npf_outstage
* 0.5 pF on each output
XCLP  outp 0 cap_cmim w=18.3u l=18.3u
XCLN  outn 0 cap_cmim w=18.3u l=18.3u

.control
save vdd vddg vgb vcm vbn i(VDD) vddgs vgbs
tran 0.1n 600n uic

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
let settled = (time gt 270n) * (time lt 290n)
let vddg_v = mean(v(vddg) * settled) / mean(settled)
let vcm_v  = mean(v(vcm)  * settled) / mean(settled)
let vgb_v  = mean(v(vgb)  * settled) / mean(settled)
let vbn_v  = mean(v(vbn)  * settled) / mean(settled)
let dropout_v = mean(v(vdd) * settled) / mean(settled) - vddg_v

let window = time lt 290n
let off_vddg = abs(v(vddg) - vddg_v) gt 0.01 * vddg_v
let off_vcm  = abs(v(vcm)  - vcm_v)  gt 0.01 * vcm_v
let off_vgb  = abs(v(vgb)  - vgb_v)  gt 0.01 * vgb_v
let off_vbn  = abs(v(vbn)  - vbn_v)  gt 0.01 * vbn_v
let off_any  = (off_vddg + off_vcm + off_vgb + off_vbn) gt 0
let start_ns = (vecmax(off_any * window * time) - 1n) * 1e9
echo "vddg_v = $&vddg_v"
echo "vcm_v = $&vcm_v"
echo "vgb_v = $&vgb_v"
echo "vbn_v = $&vbn_v"
echo "dropout_v = $&dropout_v"
echo "start_ns = $&start_ns"

* ------------------------------------------------------------------------------
* Power-down and running supply current
* ------------------------------------------------------------------------------
linearize
let pdwin  = (time gt 550n) * (time lt 600n)
let actwin = (time gt 250n) * (time lt 290n)
let pd_ua     = -mean(i(VDD) * pdwin) / mean(pdwin) * 1e6
let supply_ma = -mean(i(VDD) * actwin) / mean(actwin) * 1e3
echo "pd_ua = $&pd_ua"
echo "supply_ma = $&supply_ma"

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------
* Each loop is broken at its feedback gate in turn, and the worse margin of
* the VDDG regulator and the VGB follower is pm_deg.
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
    echo "bias: the $loop loop gain never crosses 0 dB"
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
