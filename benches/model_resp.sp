* ==============================================================================
* model_resp.sp      short multi-tone response for the model bench
* ==============================================================================
* Run by python3 -m npfmodel.bench in its run folder, which holds the two
* includes below. The settle time is the response bench's own; the coarser
* step only shortens the window.

.param flo      = 8e8
.param step     = 1e7
.param outer    = 13
.param twin     = {1/(2*step)}
.param ten      = 5n
.param n_settle = {ceil(85e-9*flo/4)}
.param n_ready  = 1
.param tstart   = {ten + 100n + 4/(6.2832*(2e6 + 0.0075*flo))}
.param tstop    = {tstart + twin}

.csparam flo    = {flo}
.csparam step   = {step}
.csparam outer  = {outer}
.csparam twin   = {twin}
.csparam tstart = {tstart}
.csparam vdd    = {vdd}

.include model_blocks.inc
.include model_tones.inc

* ------------------------------------------------------------------------------
* Macro and its surroundings
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vreq     en_req   0        PWL(0 0 {ten} 0 {ten + 30p} {vdd})

* 100 ohm differential source
Ep       emf_p    0        emf_d    0     0.5
En       emf_n    0        emf_d    0    -0.5
Rsp      emf_p    in_p     50
Rsn      emf_n    in_n     50

Xdut     vdd 0 in_p in_n out_p out_n clk2x en pre loen clkseq npf_top

* mixer input
Clp      out_p    0        0.5p
Cln      out_n    0        0.5p

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The gates of bank 1 give the switch drive and the phase gap to the model.

.save v(out_p) v(out_n) v(emf_d) i(vdd) v(xdut.vgb)
+     v(xdut.xcore.xbank1_g1) v(xdut.xcore.xbank1_g2) v(xdut.xcore.xbank1_g3) v(xdut.xcore.xbank1_g4)
.tran 10p {tstop} 0 {1/(32*flo)}

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata model_resp.dat v(out_p) v(out_n) v(emf_d) i(vdd) v(xdut.vgb)
+      v(xdut.xcore.xbank1_g1) v(xdut.xcore.xbank1_g2) v(xdut.xcore.xbank1_g3) v(xdut.xcore.xbank1_g4)
echo "flo $&flo step $&step outer $&outer tstart $&tstart twin $&twin vdd $&vdd" > model_resp_plan.txt
.endc

.end
