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
.csparam vdd    = {vdd}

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

* Every clock generator node that drives a gate. The inner nodes of the
* stacks float by design and drive none.
.save i(vdd) v(en) v(loen)
+ v(xdut.xclkgen.ckr) v(xdut.xclkgen.ck) v(xdut.xclkgen.ckm) v(xdut.xclkgen.ckb) v(xdut.xclkgen.enb)
+ v(xdut.xclkgen.na) v(xdut.xclkgen.pa1) v(xdut.xclkgen.pab) v(xdut.xclkgen.pa)
+ v(xdut.xclkgen.nb) v(xdut.xclkgen.pb1) v(xdut.xclkgen.pbb) v(xdut.xclkgen.pb)
+ v(xdut.xclkgen.mx) v(xdut.xclkgen.my) v(xdut.xclkgen.sx) v(xdut.xclkgen.sy)
+ v(xdut.xclkgen.ea1x) v(xdut.xclkgen.ea1y) v(xdut.xclkgen.ea2x) v(xdut.xclkgen.ea)
+ v(xdut.xclkgen.eb1x) v(xdut.xclkgen.eb1y) v(xdut.xclkgen.eb) v(xdut.xclkgen.rb) v(xdut.xclkgen.locb)
+ v(xdut.xclkgen.p1b) v(xdut.xclkgen.lo1a) v(xdut.xclkgen.lo1b) v(xdut.lo1)
+ v(xdut.xclkgen.p2b) v(xdut.xclkgen.lo2a) v(xdut.xclkgen.lo2b) v(xdut.lo2)
+ v(xdut.xclkgen.p3b) v(xdut.xclkgen.lo3a) v(xdut.xclkgen.lo3b) v(xdut.lo3)
+ v(xdut.xclkgen.p4b) v(xdut.xclkgen.lo4a) v(xdut.xclkgen.lo4b) v(xdut.lo4) v(xdut.loc)
+ v(xdut.xclkgen.rk) v(xdut.xclkgen.rkb) v(xdut.xclkgen.c1x) v(xdut.xclkgen.c1y)
+ v(xdut.xclkgen.c2x) v(xdut.xclkgen.c2y) v(xdut.xclkgen.c3x) v(xdut.xclkgen.c3y)
+ v(xdut.xclkgen.c4x) v(xdut.xclkgen.c4y) v(clkseq)
.tran 10p {tstop} 0 {1/(16*flo)}

.control
run
meas tran pd_avg avg i(vdd) from=$&tpd0 to=$&tstop
let pd_ua = -pd_avg*1e6
echo "pd_ua = $&pd_ua"

* Largest distance of those nodes from the nearer rail over the averaging
* span, where CLK2X keeps running through both of its levels. A node that
* a device holds stays near its rail; one that no device holds drifts
* towards mid-supply and leaves the next wake-up to chance.
let worst = 0
let tt = time
let span = (tt ge tpd0)*(tt le tstop)
foreach node xdut.xclkgen.ckr xdut.xclkgen.ck xdut.xclkgen.ckm xdut.xclkgen.ckb xdut.xclkgen.enb
+ xdut.xclkgen.na xdut.xclkgen.pa1 xdut.xclkgen.pab xdut.xclkgen.pa xdut.xclkgen.nb xdut.xclkgen.pb1
+ xdut.xclkgen.pbb xdut.xclkgen.pb xdut.xclkgen.mx xdut.xclkgen.my xdut.xclkgen.sx xdut.xclkgen.sy
+ xdut.xclkgen.ea1x xdut.xclkgen.ea1y xdut.xclkgen.ea2x xdut.xclkgen.ea xdut.xclkgen.eb1x
+ xdut.xclkgen.eb1y xdut.xclkgen.eb xdut.xclkgen.rb xdut.xclkgen.locb xdut.xclkgen.p1b
+ xdut.xclkgen.lo1a xdut.xclkgen.lo1b xdut.xclkgen.p2b xdut.xclkgen.lo2a xdut.xclkgen.lo2b
+ xdut.xclkgen.p3b xdut.xclkgen.lo3a xdut.xclkgen.lo3b xdut.xclkgen.p4b xdut.xclkgen.lo4a
+ xdut.xclkgen.lo4b xdut.xclkgen.rk xdut.xclkgen.rkb xdut.xclkgen.c1x xdut.xclkgen.c1y
+ xdut.xclkgen.c2x xdut.xclkgen.c2y xdut.xclkgen.c3x xdut.xclkgen.c3y xdut.xclkgen.c4x
+ xdut.xclkgen.c4y xdut.lo1 xdut.lo2 xdut.lo3 xdut.lo4 xdut.loc clkseq
  let node_v = v($node)
  let off = vecmax(((node_v lt vdd/2)*node_v + (node_v ge vdd/2)*(vdd - node_v))*span)
  echo "node $node: $&off V from its rail"
  if off gt worst
    let worst = off
    set worst_node = $node
  end
end
echo "worst clock generator node in power-down: $worst_node"
let clkgen_rail_v = worst
echo "clkgen_rail_v = $&clkgen_rail_v"
.endc

.end
