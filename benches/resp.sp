* ==============================================================================
* resp.sp      settled multi-tone response of the whole macro
* ==============================================================================

.param flo      = 8e8
* 2 MHz steps resolve the passband ripple at 400 MHz; 3.33 MHz steps hold
* the gain and rejection tones at 800 MHz and 1 GHz in a shorter window.
* The tones sit 2 steps apart, so half a step's period holds whole periods
* of every difference between them; the measurement fits the fLO lines,
* which fall half a bin from the tones, together with the tones.
.param step     = {flo < 6e8 ? 2e6 : 1e7/3}
.param twin     = {1/(2*step)}
.param ten      = 5n
* PRE is released about 85 ns after enable, once the bias has settled
.param n_settle = {ceil(85e-9*flo/4)}
.param n_ready  = 1
* four time constants of the baseband pole, about 5 to 9 MHz over the range
.param tstart   = {ten + 100n + 4/(6.2832*(2e6 + 0.0075*flo))}
.param tstop    = {tstart + twin}

.csparam flo    = {flo}
.csparam step   = {step}
.csparam twin   = {twin}
.csparam tstart = {tstart}
.csparam vdd    = {vdd}

.include ../cells/npf_top.spice
.include resp_tones.inc
.include clock.inc
.include sequencer.inc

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

.save v(out_p) v(out_n) v(emf_d) i(vdd)
.tran 10p {tstop} 0 {1/(32*flo)}

.control
set wr_singlescale
set wr_vecnames
run
wrdata resp.dat v(out_p) v(out_n) v(emf_d) i(vdd)
echo "flo $&flo step $&step tstart $&tstart twin $&twin vdd $&vdd" > resp_plan.txt
.endc

.end
