* ==============================================================================
* function.sp      wake-up, selectivity and switch stress over four bursts
* ==============================================================================
* The first burst is cut in Settle and the second inside Filter settling.
* The third wakes 5 ns later with the real counts, carries the figures and
* ends from Ready. The fourth wakes 5 ns after that, so both short
* power-downs and both wakes are seen by the stress and wake figures.

.param flo      = 8e8
.param inband   = -10e6
.param blocker  = 150e6
.param twin     = 100n
.param n_settle = 16
.param n_ready  = 24
.param tgap     = 5n
.param tcut0    = 10n
.param tcut1    = 40n
.param tcut2    = {tcut1 + tgap}
* Settle takes 18 CLKSEQ periods with the synchroniser, so this cut falls
* about 20 ns into Filter settling
.param tcut3    = {tcut2 + 72/flo + 20n}
.param ten      = {tcut3 + tgap}
* READY rises about 210 ns after enable (18 + 24 CLKSEQ periods), so the
* third burst ends some 40 ns into Ready
.param tfinal   = {ten + 250n}
.param tagain   = {tfinal + tgap}
.param tstop    = {tagain + 250n}
.param tone_emf = 8.944272e-03

.csparam flo     = {flo}
.csparam inband  = {inband}
.csparam blocker = {blocker}
.csparam twin    = {twin}
.csparam ten     = {ten}
.csparam tfinal  = {tfinal}
.csparam tagain  = {tagain}
.csparam tstop   = {tstop}

.include ../cells/npf_top.spice
.include clock.inc
.include sequencer.inc

* ------------------------------------------------------------------------------
* Macro and its surroundings
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vreq     en_req   0        PWL(0 0 {tcut0} 0 {tcut0 + 30p} {vdd} {tcut1} {vdd} {tcut1 + 30p} 0
+                              {tcut2} 0 {tcut2 + 30p} {vdd} {tcut3} {vdd} {tcut3 + 30p} 0
+                              {ten} 0 {ten + 30p} {vdd} {tfinal} {vdd} {tfinal + 30p} 0
+                              {tagain} 0 {tagain + 30p} {vdd})

* in-band tone 10 MHz below fLO, near the centre that C_s pulls down, and a
* blocker 150 MHz above fLO, -40 dBm each
Bemf     emf_d    0        V = tone_emf*(sin(6.283185307179586*(flo + inband)*time)
+                                      + sin(6.283185307179586*(flo + blocker)*time + 1.0))
Ep       emf_p    0        emf_d    0     0.5
En       emf_n    0        emf_d    0    -0.5
Rsp      emf_p    in_p     50
Rsn      emf_n    in_n     50

Xdut     vdd 0 in_p in_n out_p out_n clk2x en pre loen clkseq npf_top

Clp      out_p    0        0.5p
Cln      out_n    0        0.5p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(out_p) v(out_n) v(emf_d) v(xdut.xcore.xbank1_g1) v(xdut.xcore.xbank1_xp) v(xdut.s1ip)
+     v(xdut.vgb) v(loen) v(en)
.tran 10p {tstop} 0 {1/(32*flo)}

.control
set wr_singlescale
set wr_vecnames
run
let vgs_sw = v(xdut.xcore.xbank1_g1) - v(xdut.xcore.xbank1_xp)
let vgd_sw = v(xdut.xcore.xbank1_g1) - v(xdut.s1ip)
wrdata function.dat v(out_p) v(out_n) v(emf_d) vgs_sw vgd_sw v(xdut.vgb) v(loen) v(en)
echo "flo $&flo inband $&inband blocker $&blocker twin $&twin ten $&ten tfinal $&tfinal tagain $&tagain tstop $&tstop" > function_plan.txt
.endc

.end
