* ==== clkgen.sp      clock generator into its real switch load ====

.param flo = 1e9
.include ../cells/npf_clkgen.spice
.include ../cells/npf_bias.spice
.include ../cells/npf_core.spice
.include ../cells/npf_outstage.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Every EN edge sits in the middle of ck low inside the cell, a quarter of a
* CLK2X period and about 0.1 ns of receiver delay after a rising source
* edge. The first burst starts from the divider parked
* with sx low and lasts an odd number of CLK2X periods, so the second starts
* from the other parked state. The third burst never reaches LOEN and
* carries the clock sweep.

.param tlo      = {1/flo}
.param t2x      = {0.5/flo}
.param t_edge   = {0.25*t2x + 60p}
.param t_r1     = {4*t2x + t_edge}
.param t_f1     = {t_r1 + 45*t2x}
.param t_r2     = {t_f1 + 2*ceil(2n/t2x)*t2x}
.param n_settle = {ceil(85e-9*flo/4)}
* LOEN rises about two CLKSEQ periods after the Settle count, so the window
* opens some 60 ns after LOEN, where VGB has long settled
.param t_win0   = {t_r2 + (n_settle + 2)*4*tlo + 60n}
.param t_win1   = {t_win0 + 20*tlo}
.param t_f2     = {t_r2 + 2*ceil((t_win1 + 1n - t_r2)/(2*t2x))*t2x}
.param t_r3     = {t_f2 + 2*ceil(10n/(2*t2x))*t2x}
.param t_sweep  = {t_r3 + 2*ceil(3n/(2*t2x))*t2x}

* Clock sweep, fLO rising by 4% a cycle at 1.2 GHz. It stops at 2 GHz,
* where the time steps are shortest, so a divider that still divides there
* reads 2 GHz.
.param beta     = 4.8e7
.param f_top    = 2e9
.param t_stop   = {t_sweep + ln(f_top/flo)/beta}

* Sequencer counts per burst, LOEN early in the first and never in the third
.param n_first  = 2
.param n_third  = 63
.param t_n2     = {t_f1 + 1n}
.param t_n3     = {t_f2 + 10n}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vclk     vdd      0        {vdd}
Vbias    vddn     0        {vdd}
Vbench   vddb     0        {vdd}

* Breakpoint-free 2 fLO source, swept exponentially from t_sweep, squared up
* by a kit inverter.
Bsrc     clk_src  0        V = {vdd/2}*(1 + tanh(4*sin(6.283185307*2*{flo}*(time
+        + u(time - {t_sweep})*((exp({beta}*(time - {t_sweep})) - 1)/{beta} - (time - {t_sweep}))))))
XMB1n    clk2x    clk_src  0        0    sg13_lv_nmos w=4u l=0.13u ng=2
XMB1p    clk2x    clk_src  vddb     vddb sg13_lv_pmos w=8u l=0.13u ng=4

XDUT     vdd 0 clk2x en loen lo1 lo2 lo3 lo4 loc clkseq npf_clkgen

* Start parked with sx low. Both nodes of the slave pair are set, because
* the weak pair resolves slowly from a half-set start.
.ic v(xdut.sx)=0 v(xdut.sy)={vdd}

* ------------------------------------------------------------------------------
* Sequencer, co-simulated
* ------------------------------------------------------------------------------

Vreq     en_req   0        PWL(0 0 {t_r1} 0 {t_r1 + 30p} {vdd} {t_f1} {vdd} {t_f1 + 30p} 0
+                          {t_r2} 0 {t_r2 + 30p} {vdd} {t_f2} {vdd} {t_f2 + 30p} 0
+                          {t_r3} 0 {t_r3 + 30p} {vdd})
Vrst     rst_n    0        {vdd}

.func bit(n, k) {floor(n/2**k) - 2*floor(n/2**(k+1))}
.func nbit(k) {vdd*bit(n_first, k)}
.func sbit(k) {vdd*bit(n_settle, k)}
.func tbit(k) {vdd*bit(n_third, k)}
Vns5     ns5      0        PWL(0 {nbit(5)} {t_n2} {nbit(5)} {t_n2 + 30p} {sbit(5)} {t_n3} {sbit(5)} {t_n3 + 30p} {tbit(5)})
Vns4     ns4      0        PWL(0 {nbit(4)} {t_n2} {nbit(4)} {t_n2 + 30p} {sbit(4)} {t_n3} {sbit(4)} {t_n3 + 30p} {tbit(4)})
Vns3     ns3      0        PWL(0 {nbit(3)} {t_n2} {nbit(3)} {t_n2 + 30p} {sbit(3)} {t_n3} {sbit(3)} {t_n3 + 30p} {tbit(3)})
Vns2     ns2      0        PWL(0 {nbit(2)} {t_n2} {nbit(2)} {t_n2 + 30p} {sbit(2)} {t_n3} {sbit(2)} {t_n3 + 30p} {tbit(2)})
Vns1     ns1      0        PWL(0 {nbit(1)} {t_n2} {nbit(1)} {t_n2 + 30p} {sbit(1)} {t_n3} {sbit(1)} {t_n3 + 30p} {tbit(1)})
Vns0     ns0      0        PWL(0 {nbit(0)} {t_n2} {nbit(0)} {t_n2 + 30p} {sbit(0)} {t_n3} {sbit(0)} {t_n3 + 30p} {tbit(0)})
Vnr5     nr5      0        0
Vnr4     nr4      0        0
Vnr3     nr3      0        0
Vnr2     nr2      0        0
Vnr1     nr1      0        {vdd}
Vnr0     nr0      0        0

* A single threshold keeps the bridge from passing X, which Icarus would
* count as a second clock edge.
Aseq_in  [clkseq rst_n en_req ns5 ns4 ns3 ns2 ns1 ns0 nr5 nr4 nr3 nr2 nr1 nr0]
+        [d_clk d_rst_n d_en_req d_ns5 d_ns4 d_ns3 d_ns2 d_ns1 d_ns0 d_nr5 d_nr4 d_nr3 d_nr2 d_nr1 d_nr0]
+        seq_in
Aseq     [d_clk d_rst_n d_en_req d_ns5 d_ns4 d_ns3 d_ns2 d_ns1 d_ns0 d_nr5 d_nr4 d_nr3 d_nr2 d_nr1 d_nr0]
+        [d_en d_pre d_loen d_ready] seq
Aseq_out [d_en d_pre d_loen d_ready] [en pre loen ready] seq_out

.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/npf_seq.vvp"] delay=20p
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------
* The core carries both switch banks, the LOC network and the
* transconductors that load VDDG, the bias block feeds it as in the macro,
* and the output stage on VBN loads the read-back lines. Instance lines
* for all three stay in this one subcircuit.

.subckt lo_next VDD VSS EN PRE LO1 LO2 LO3 LO4 LOC VGB
Xbias    VDD VSS EN PRE vddg vddg VGB VGB vcm vbn pred prebd enb reps npf_bias
Xcore    VSS vddg VGB vcm pred prebd enb in_p in_n LO1 LO2 LO3 LO4 LOC
+        o1p o1m o2p o2m s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm reps npf_core
Rsp      in_p     VSS      50
Rsn      in_n     VSS      50
Xout     VDD VSS vbn o1p o1m o2p o2m out_p out_n npf_outstage
Clp      out_p    VSS      0.5p
Cln      out_n    VSS      0.5p
XCwlo1   LO1      VSS      cparasitic c=10f
XCwlo2   LO2      VSS      cparasitic c=10f
XCwlo3   LO3      VSS      cparasitic c=10f
XCwlo4   LO4      VSS      cparasitic c=10f
XCwvgb   VGB      VSS      cparasitic c=10f
XCwreps  reps     VSS      cparasitic c=10f
.ends lo_next

Xnext    vddn 0 en pre lo1 lo2 lo3 lo4 loc vgb lo_next

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.csparam flo     = {flo}
.csparam vdd     = {vdd}
.csparam t_r1    = {t_r1}
.csparam t_f1    = {t_f1}
.csparam t_r2    = {t_r2}
.csparam t_f2    = {t_f2}
.csparam t_r3    = {t_r3}
.csparam t_win0  = {t_win0}
.csparam t_win1  = {t_win1}
.csparam t_sweep = {t_sweep}
.csparam t_stop  = {t_stop}
.csparam beta    = {beta}
.csparam f_top   = {f_top}

.save i(Vclk) v(clk2x) v(en) v(loen) v(lo1) v(lo2) v(lo3) v(lo4) v(loc) v(vgb) v(xdut.my) v(xdut.sx)
+ v(xnext.xcore.xbank1_g1) v(xnext.xcore.xbank1_g2) v(xnext.xcore.xbank1_g3) v(xnext.xcore.xbank1_g4)
+ v(xnext.xcore.xbank1_xp) v(xnext.xcore.xbank1_xn) v(xnext.s1ip) v(xnext.s1im)
.tran 2p {t_stop} 0 {t2x/8}

.control
run
rusage totiter traniter tranpoints tranaccepts tranrejected time
linearize
let dt   = 2p
let n    = length(time)
let tt   = time[1,n-1]
let tlo  = 1/flo
let nper = 20
let half = vdd/2
let failed = 0

* ------------------------------------------------------------------------------
* LOEN in the first two bursts
* ------------------------------------------------------------------------------
meas tran t_loen1 when v(loen)=$&half rise=1
meas tran t_loen2 when v(loen)=$&half rise=2
if t_loen1 lt t_r1 or t_loen1 gt t_f1
  echo "ERROR: LOEN did not rise inside the first burst"
  let failed = 1
end
if t_loen2 lt t_r2 or t_loen2 gt t_win0 - 50n
  echo "ERROR: LOEN did not rise early enough in the second burst"
  let failed = 1
end
meas tran vgb_run avg v(vgb) from=$&t_win0 to=$&t_win1
meas tran gate_high_v max v(xnext.xcore.xbank1_g1) from=$&t_win0 to=$&t_win1
meas tran gate_low_v min v(xnext.xcore.xbank1_g1) from=$&t_win0 to=$&t_win1
let thr = vgb_run + 0.05
let win = (tt ge t_win0)*(tt le t_win1)

* ------------------------------------------------------------------------------
* Pulse count of each gate in the window
* ------------------------------------------------------------------------------
let on1 = v(xnext.xcore.xbank1_g1) gt thr
let on2 = v(xnext.xcore.xbank1_g2) gt thr
let on3 = v(xnext.xcore.xbank1_g3) gt thr
let on4 = v(xnext.xcore.xbank1_g4) gt thr
let pulses_g1 = mean(on1[1,n-1]*(1 - on1[0,n-2])*win)*(n-1)
let pulses_g2 = mean(on2[1,n-1]*(1 - on2[0,n-2])*win)*(n-1)
let pulses_g3 = mean(on3[1,n-1]*(1 - on3[0,n-2])*win)*(n-1)
let pulses_g4 = mean(on4[1,n-1]*(1 - on4[0,n-2])*win)*(n-1)
echo "pulses_g1 = $&pulses_g1"
echo "pulses_g2 = $&pulses_g2"
echo "pulses_g3 = $&pulses_g3"
echo "pulses_g4 = $&pulses_g4"
let whole = (pulses_g1 ge nper - 1)*(pulses_g2 ge nper - 1)*(pulses_g3 ge nper - 1)*(pulses_g4 ge nper - 1)
if whole lt 1
  echo "ERROR: a gate has fewer than $&nper pulses in the window, a phase is dead"
  let failed = 1
end

* ------------------------------------------------------------------------------
* Edge, power and power-down current
* ------------------------------------------------------------------------------
let g1     = v(xnext.xcore.xbank1_g1)
let l20    = gate_low_v + 0.2*(gate_high_v - gate_low_v)
let l80    = gate_low_v + 0.8*(gate_high_v - gate_low_v)
let rising = (g1[1,n-1] gt g1[0,n-2])*(g1[1,n-1] gt l20)*(g1[1,n-1] lt l80)*win
let edge_ps = mean(rising)*(n-1)*dt/pulses_g1*1e12

let supply = -i(Vclk)
let clk_power_mw = mean(supply[1,n-1]*win)/mean(win)*vdd*1e3

* ------------------------------------------------------------------------------
* LO activity before LOEN
* ------------------------------------------------------------------------------
* Falling LO lines in Settle, where all four rest high, and rising ones in
* power-down, where all four rest low. The two bursts start from opposite
* divider states, the third runs the sweep and never reaches LOEN.
let park1 = v(xdut.sx)[floor((t_r1 - 0.2n)/dt)]
let park2 = v(xdut.sx)[floor((t_r2 - 0.2n)/dt)]
if abs(park1 - park2) lt half
  echo "ERROR: both bursts started from the same divider state, sx at $&park1 V and $&park2 V"
  let failed = 1
end
let settle = (tt gt t_r1 + 1n)*(tt lt t_loen1) + (tt gt t_r2 + 1n)*(tt lt t_loen2) + (tt gt t_r3 + 1n)
let down   = (tt gt t_f1 + 1n)*(tt lt t_r2) + (tt gt t_f2 + 1n)*(tt lt t_r3)
let early  = 0
let up1 = v(lo1) gt half
let early = early + mean((up1[0,n-2]*(1 - up1[1,n-1])*settle) + (up1[1,n-1]*(1 - up1[0,n-2])*down))*(n-1)
let up2 = v(lo2) gt half
let early = early + mean((up2[0,n-2]*(1 - up2[1,n-1])*settle) + (up2[1,n-1]*(1 - up2[0,n-2])*down))*(n-1)
let up3 = v(lo3) gt half
let early = early + mean((up3[0,n-2]*(1 - up3[1,n-1])*settle) + (up3[1,n-1]*(1 - up3[0,n-2])*down))*(n-1)
let up4 = v(lo4) gt half
let early = early + mean((up4[0,n-2]*(1 - up4[1,n-1])*settle) + (up4[1,n-1]*(1 - up4[0,n-2])*down))*(n-1)
let loen3 = v(loen) gt half
let late_loen = mean(loen3[1,n-1]*(tt gt t_r3 + 1n))
if late_loen gt 0
  echo "ERROR: LOEN rose in the sweep burst"
  let failed = 1
end

* ------------------------------------------------------------------------------
* Highest fLO that the divider divides
* ------------------------------------------------------------------------------
* Two CLK2X edges per master edge while the divider divides, so the running
* difference of the counts stays in the band it has before the sweep. The
* first step of more than one edge outside that band ends the division.
let sweep = tt gt t_sweep - 2n
let ck_on = v(clk2x) gt half
let my_on = v(xdut.my) gt half
let ck_edges = integ(ck_on[1,n-1]*(1 - ck_on[0,n-2])*sweep)/dt
let my_edges = integ(my_on[1,n-1]*(1 - my_on[0,n-2])*sweep)/dt
let slip = ck_edges - 2*my_edges
let before = (tt gt t_sweep - 1.5n)*(tt lt t_sweep)
let band_hi = vecmax(slip*before - 1e3*(1 - before))
let band_lo = vecmin(slip*before + 1e3*(1 - before))
let broken = ((slip gt band_hi + 1.25) + (slip lt band_lo - 1.25))*(tt gt t_sweep)
let held = mean(integ(broken) eq 0)*(n-1)
let t_break = tt[0] + held*dt
let fmax_ghz = flo*exp(beta*(t_break - t_sweep))/1e9
let swept = mean(broken) gt 0

* ------------------------------------------------------------------------------
* Widths and gaps at the conduction level
* ------------------------------------------------------------------------------
if failed lt 1
  let gap_ps = 1
  let worst = 1
  let a = 1
  while a le 4
    let b = a + 1
    if b gt 4
      let b = 1
    end
    let width_sum = 0
    let pair_min = 1
    let k = 1
    while k lt nper
      meas tran t_rise when v(xnext.xcore.xbank1_g$&a)=$&thr rise=$&k from=$&t_win0
      meas tran t_fall when v(xnext.xcore.xbank1_g$&a)=$&thr fall=1 from=$&t_rise
      let t_from = t_fall - 0.4*tlo
      meas tran t_next when v(xnext.xcore.xbank1_g$&b)=$&thr rise=1 from=$&t_from
      let width_sum = width_sum + t_fall - t_rise
      let gap = t_next - t_fall
      if gap lt pair_min
        let pair_min = gap
      end
      let k = k + 1
    end
    let width_ps = width_sum/(nper - 1)*1e12
    let pair_ps = pair_min*1e12
    set gate = $&a
    set next = $&b
    echo "width_g{$gate}_ps = $&width_ps"
    echo "gap_{$gate}{$next}_ps = $&pair_ps"
    if pair_min lt worst
      let worst = pair_min
    end
    let a = a + 1
  end
  let gap_ps = worst*1e12
  echo "gap_ps = $&gap_ps"
  echo "edge_ps = $&edge_ps"
  echo "gate_high_v = $&gate_high_v"
  echo "vgb_v = $&vgb_run"
end
echo "clk_power_mw = $&clk_power_mw"

* Switch gate stress over the whole run
* Gate 1 against the lowest of the four channel nodes its switches touch,
* through every wake, release and power-down of the three bursts.
let g1_all = v(xnext.xcore.xbank1_g1)
let stress = 0
foreach channel xnext.xcore.xbank1_xp xnext.xcore.xbank1_xn xnext.s1ip xnext.s1im
  let across = vecmax(g1_all - v($channel))
  if across gt stress
    let stress = across
  end
end
echo "vgs_peak_v = $&stress"
if failed lt 1
  echo "early_pulses = $&early"
end
if swept lt 1
  let fmax_ghz = f_top/1e9
  echo "the divider divides up to the top of the sweep"
end
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
