* ==============================================================================
* pdown.sp      power-down current after an active burst
* ==============================================================================
* The macro wakes, runs its LO, and is put down from Ready while CLK2X keeps
* running. The current is averaged once the rails have discharged: at
* ff_hot it falls to within 0.3 uA of its floor about 150 ns after EN
* falls, so the average starts 200 ns after it.

.param flo      = 8e8
.param ten      = 5n
.param n_settle = {ceil(85e-9*flo/4)}
.param n_ready  = 4
.param toff     = 140n
.param tpd0     = {toff + 200n}
.param tstop    = {toff + 275n}

.csparam tpd0   = {tpd0}
.csparam tstop  = {tstop}

.include ../cells/npf_top.spice
.include clock.inc
.include sequencer.inc

Vdd      vdd      0        {vdd}
Vreq     en_req   0        PWL(0 0 {ten} 0 {ten + 30p} {vdd} {toff} {vdd} {toff + 30p} 0)

* quiet 100 ohm source
Rsp      in_p     0        50
Rsn      in_n     0        50

Xdut     vdd 0 in_p in_n out_p out_n clk2x en pre loen clkseq npf_top

Clp      out_p    0        0.5p
Cln      out_n    0        0.5p

.save i(vdd) v(en) v(loen)
.tran 10p {tstop} 0 {1/(16*flo)}

.control
run
meas tran pd_avg avg i(vdd) from=$&tpd0 to=$&tstop
let pd_ua = -pd_avg*1e6
echo "pd_ua = $&pd_ua"
.endc

.end
