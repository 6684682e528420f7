* ==============================================================================
* startup.sp      bias start-up from zero state
* ==============================================================================
* Every node starts at 0 V; the sequencer raises EN and the time until the
* last bias rail is within 1% of its final value is printed. The longest
* Settle count keeps the LO gated through the run, so the rails are judged
* with the precharge and the switch gates' kick at EN as their load.

.param flo      = 8e8
.param ten      = 10n
.param n_settle = 63
.param n_ready  = 1
.param tstop    = 180n

.csparam ten    = {ten}

.include ../cells/npf_top.spice
.include clock.inc
.include sequencer.inc

Vdd      vdd      0        {vdd}
Vreq     en_req   0        PWL(0 0 {ten} 0 {ten + 30p} {vdd})

Rsp      in_p     0        50
Rsn      in_n     0        50

Xdut     vdd 0 in_p in_n out_p out_n clk2x en pre loen clkseq npf_top

Clp      out_p    0        0.5p
Cln      out_n    0        0.5p

.save v(xdut.vddg) v(xdut.vcm) v(xdut.vgb) v(xdut.vbn)
.tran 10p {tstop} 0 {1/(16*flo)} uic

.control
run
let last = length(time) - 1
let t_late = 0
foreach rail xdut.vddg xdut.vcm xdut.vgb xdut.vbn
  let final = v($rail)[last]
  let late = time*(abs(v($rail) - final) gt 0.01*abs(final))
  let t_rail = vecmax(late)
  if t_rail > t_late
    let t_late = t_rail
  end
  let rail_ns = (t_rail - ten)*1e9
  echo "$rail settles at $&rail_ns ns"
end
let start_ns = (t_late - ten)*1e9
let vddg_v = v(xdut.vddg)[last]
let vcm_v = v(xdut.vcm)[last]
echo "start_ns = $&start_ns"
echo "vddg_v = $&vddg_v"
echo "vcm_v = $&vcm_v"
.endc

.end
