* ==== npf_clkgen.spice      four-phase 25% LO generator with gated drivers ====

.subckt npf_clkgen VDD VSS CLK2X EN LOEN LO1 LO2 LO3 LO4 LOC CLKSEQ

* ------------------------------------------------------------------------------
* Gated clock receiver
* ------------------------------------------------------------------------------
* EN low parks ckb high and ck low whatever CLK2X does. The EN device sits
* at the ground end of the stack, so a clock that keeps running in
* power-down cannot pump charge through the middle node, which cost 1 uA at
* ff_hot with the clock device there. ck takes one inverter and ckb two.
* The ck inverter is kept smaller than the ckb one so that the two cross
* together, and the cross-coupled pair between them removes what is left.
* A skew between them moves the ends of pa and pb apart and at ss_cold
* starves one phase.
XMRX1    rx_mid   EN       VSS      VSS sg13_lv_nmos w=6u    l=0.13u ng=3
XMRX2    ckr      CLK2X    rx_mid   VSS sg13_lv_nmos w=6u    l=0.13u ng=3
XMRX3    ckr      EN       VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMRX4    ckr      CLK2X    VDD      VDD sg13_lv_pmos w=6u    l=0.13u ng=3
XMRX5n   ck       ckr      VSS      VSS sg13_lv_nmos w=1.75u l=0.13u ng=1   $ smaller than the ckb inverter to match its two stages
XMRX5p   ck       ckr      VDD      VDD sg13_lv_pmos w=3.5u  l=0.13u ng=2
XMRX6n   ckm      ckr      VSS      VSS sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMRX6p   ckm      ckr      VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XMRX7n   ckb      ckm      VSS      VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMRX7p   ckb      ckm      VDD      VDD sg13_lv_pmos w=6u    l=0.13u ng=3
XMRX8n   ckb      ck       VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMRX8p   ckb      ck       VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMRX9n   ck       ckb      VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMRX9p   ck       ckb      VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMRX10n  enb      EN       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMRX10p  enb      EN       VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XCW1     ck       VSS cparasitic c=4f
XCW2     ckb      VSS cparasitic c=4f
XCW3     ckr      VSS cparasitic c=4f

* ------------------------------------------------------------------------------
* Non-overlapping clock pair at 2 fLO
* ------------------------------------------------------------------------------
* Each NAND can fall only after the other has risen, so pa and pb are never
* high together whatever the duty of CLK2X. The NANDs carry only the first
* buffer stage, so the loop stays short and the pulses wide. LO1 and LO3
* come from pa, LO2 and LO4 from pb. In power-down pa is high and pb low.
XMNA1    na       ckb      na_mid   VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMNA2    na_mid   nb       VSS      VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMNA3    na       ckb      VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XMNA4    na       nb       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XMAB1n   pa1      na       VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMAB1p   pa1      na       VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMAB2n   pab      pa1      VSS      VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMAB2p   pab      pa1      VDD      VDD sg13_lv_pmos w=6u    l=0.13u ng=3
XMAB3n   pa       pab      VSS      VSS sg13_lv_nmos w=4u    l=0.13u ng=2
XMAB3p   pa       pab      VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4

XMNB1    nb       ck       nb_mid   VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMNB2    nb_mid   na       VSS      VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMNB3    nb       ck       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XMNB4    nb       na       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XMBB1n   pb1      nb       VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMBB1p   pb1      nb       VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMBB2n   pbb      pb1      VSS      VSS sg13_lv_nmos w=3u    l=0.13u ng=2
XMBB2p   pbb      pb1      VDD      VDD sg13_lv_pmos w=6u    l=0.13u ng=3
XMBB3n   pb       pbb      VSS      VSS sg13_lv_nmos w=4u    l=0.13u ng=2
XMBB3p   pb       pbb      VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XCW4     pa       VSS cparasitic c=10f
XCW5     pb       VSS cparasitic c=10f

* ------------------------------------------------------------------------------
* Divide by two
* ------------------------------------------------------------------------------
* Each latch writes both of its nodes at once through a pair of clocked
* inverters that share a clock tail and head, the master while pa is high
* and the slave while pb is high. A weak cross-coupled pair holds the state
* in between. Both polarities exist in every latch, so each half period is
* one clocked stage, and the decoders and the next latch see gate load
* only. m settles inside a pa slot and selects LO2 and LO4, s settles
* inside a pb slot and selects LO1 and LO3.
XMDMt    dm_t     pa       VSS      VSS sg13_lv_nmos w=8u    l=0.13u ng=4
XMDMh    dm_h     pab      VDD      VDD sg13_lv_pmos w=12u   l=0.13u ng=6
XMDMan   mx       sy       dm_t     VSS sg13_lv_nmos w=6u    l=0.13u ng=3
XMDMap   mx       sy       dm_h     VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMDMbn   my       sx       dm_t     VSS sg13_lv_nmos w=6u    l=0.13u ng=3
XMDMbp   my       sx       dm_h     VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMDMxn   mx       my       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMDMxp   mx       my       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMDMyn   my       mx       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMDMyp   my       mx       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1

XMDSt    ds_t     pb       VSS      VSS sg13_lv_nmos w=8u    l=0.13u ng=4
XMDSh    ds_h     pbb      VDD      VDD sg13_lv_pmos w=12u   l=0.13u ng=6
XMDSan   sx       mx       ds_t     VSS sg13_lv_nmos w=6u    l=0.13u ng=3
XMDSap   sx       mx       ds_h     VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMDSbn   sy       my       ds_t     VSS sg13_lv_nmos w=6u    l=0.13u ng=3
XMDSbp   sy       my       ds_h     VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMDSxn   sx       sy       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMDSxp   sx       sy       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMDSyn   sy       sx       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMDSyp   sy       sx       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XCW6     mx       VSS cparasitic c=4f
XCW7     my       VSS cparasitic c=4f
XCW8     sx       VSS cparasitic c=4f
XCW9     sy       VSS cparasitic c=4f

* ------------------------------------------------------------------------------
* LOEN retiming
* ------------------------------------------------------------------------------
* Three latches on pa, pb, pa. EN low clears every stage through its
* forward gate, and the cleared levels are the ones each stage holds in
* Settle, so EN rising changes nothing whatever state the divider parks in.
* ea changes only while pa is low and gates LO1 and LO3, eb changes only
* while pb is low and gates LO2 and LO4. LOEN is slow, so a long weak
* keeper holds each stage.
XMEA1in  LOEN     pa       ea1x     VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEA1ip  LOEN     pab      ea1x     VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMEA1na  ea1y     ea1x     ea1_mid  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEA1nb  ea1_mid  EN       VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEA1pa  ea1y     ea1x     VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMEA1pb  ea1y     EN       VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMEA1kn  ea1x     ea1y     VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMEA1kp  ea1x     ea1y     VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1

XMEA2in  ea1y     pb       ea2x     VSS sg13_lv_nmos w=2u    l=0.13u ng=1
XMEA2ip  ea1y     pbb      ea2x     VDD sg13_lv_pmos w=3u    l=0.13u ng=1
XMEA2pa  ea_mid   ea2x     VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=1
XMEA2pb  ea       enb      ea_mid   VDD sg13_lv_pmos w=3u    l=0.13u ng=1
XMEA2na  ea       ea2x     VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEA2nb  ea       enb      VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEA2kn  ea2x     ea       VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMEA2kp  ea2x     ea       VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1

XMEB1in  ea       pa       eb1x     VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEB1ip  ea       pab      eb1x     VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMEB1na  eb1y     eb1x     eb1_mid  VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEB1nb  eb1_mid  EN       VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEB1pa  eb1y     eb1x     VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMEB1pb  eb1y     EN       VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMEB1kn  eb1x     eb1y     VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMEB1kp  eb1x     eb1y     VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1
XMEB2n   eb       eb1y     VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMEB2p   eb       eb1y     VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1

* ------------------------------------------------------------------------------
* Rest level
* ------------------------------------------------------------------------------
* rb low holds every driver high in Settle. It is taken from the latch
* node itself, so the drivers release in the same pb slot in which ea
* rises, and the first pulse is the next pa slot, whole.
XMRS1    rb       EN       rs_mid   VSS sg13_lv_nmos w=4u    l=0.13u ng=2
XMRS2    rs_mid   ea2x     VSS      VSS sg13_lv_nmos w=4u    l=0.13u ng=2
XMRS3    rb       EN       VDD      VDD sg13_lv_pmos w=4u    l=0.13u ng=2
XMRS4    rb       ea2x     VDD      VDD sg13_lv_pmos w=4u    l=0.13u ng=2

* ------------------------------------------------------------------------------
* Gate charge compensation drive
* ------------------------------------------------------------------------------
* LOC follows rb two stages on and the drivers three, so LOC leads the
* release by about one gate delay.
XMLC1n   locb     rb       VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMLC1p   locb     rb       VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XMLC2n   LOC      locb     VSS      VSS sg13_lv_nmos w=8u    l=0.13u ng=4   $ 0.13 kohm, part of the compensation's time constant
XMLC2p   LOC      locb     VDD      VDD sg13_lv_pmos w=16u   l=0.13u ng=8

* ------------------------------------------------------------------------------
* Phase decoders and drivers
* ------------------------------------------------------------------------------
* The clock input sits next to the output in each decoder stack because it
* sets the edges. Selects and enables change only while the phase is low,
* so their pMOS are minimum width and the decoders load the divider
* lightly. The last stage drives two 2 pF couplers.
XML11    p1b      pa       l1s1     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML12    l1s1     sx       l1s2     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML13    l1s2     ea       VSS      VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML14    p1b      pa       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XML15    p1b      sx       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML16    p1b      ea       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML17    lo1a     p1b      l1s4     VSS sg13_lv_nmos w=10u   l=0.13u ng=4   $ passes a 170 ps pulse whole at ss_cold
XML18    l1s4     rb       VSS      VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML19    lo1a     p1b      VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XML110   lo1a     rb       VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMD11n   lo1b     lo1a     VSS      VSS sg13_lv_nmos w=12u   l=0.13u ng=6   $ taper of about 2.5 into the last stage
XMD11p   lo1b     lo1a     VDD      VDD sg13_lv_pmos w=24u   l=0.13u ng=12
XMD12n   LO1      lo1b     VSS      VSS sg13_lv_nmos w=30u   l=0.13u ng=15  $ 44 ps edges at tt into two C_c and their gates
XMD12p   LO1      lo1b     VDD      VDD sg13_lv_pmos w=54u   l=0.13u ng=27
XCW10    LO1      VSS cparasitic c=20f

XML21    p2b      pb       l2s1     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML22    l2s1     mx       l2s2     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML23    l2s2     eb       VSS      VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML24    p2b      pb       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XML25    p2b      mx       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML26    p2b      eb       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML27    lo2a     p2b      l2s4     VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML28    l2s4     rb       VSS      VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML29    lo2a     p2b      VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XML210   lo2a     rb       VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMD21n   lo2b     lo2a     VSS      VSS sg13_lv_nmos w=12u   l=0.13u ng=6
XMD21p   lo2b     lo2a     VDD      VDD sg13_lv_pmos w=24u   l=0.13u ng=12
XMD22n   LO2      lo2b     VSS      VSS sg13_lv_nmos w=30u   l=0.13u ng=15
XMD22p   LO2      lo2b     VDD      VDD sg13_lv_pmos w=54u   l=0.13u ng=27
XCW20    LO2      VSS cparasitic c=20f

XML31    p3b      pa       l3s1     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML32    l3s1     sy       l3s2     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML33    l3s2     ea       VSS      VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML34    p3b      pa       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XML35    p3b      sy       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML36    p3b      ea       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML37    lo3a     p3b      l3s4     VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML38    l3s4     rb       VSS      VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML39    lo3a     p3b      VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XML310   lo3a     rb       VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMD31n   lo3b     lo3a     VSS      VSS sg13_lv_nmos w=12u   l=0.13u ng=6
XMD31p   lo3b     lo3a     VDD      VDD sg13_lv_pmos w=24u   l=0.13u ng=12
XMD32n   LO3      lo3b     VSS      VSS sg13_lv_nmos w=30u   l=0.13u ng=15
XMD32p   LO3      lo3b     VDD      VDD sg13_lv_pmos w=54u   l=0.13u ng=27
XCW30    LO3      VSS cparasitic c=20f

XML41    p4b      pb       l4s1     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML42    l4s1     my       l4s2     VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML43    l4s2     eb       VSS      VSS sg13_lv_nmos w=5u    l=0.13u ng=2
XML44    p4b      pb       VDD      VDD sg13_lv_pmos w=3u    l=0.13u ng=2
XML45    p4b      my       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML46    p4b      eb       VDD      VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1
XML47    lo4a     p4b      l4s4     VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML48    l4s4     rb       VSS      VSS sg13_lv_nmos w=10u   l=0.13u ng=4
XML49    lo4a     p4b      VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XML410   lo4a     rb       VDD      VDD sg13_lv_pmos w=8u    l=0.13u ng=4
XMD41n   lo4b     lo4a     VSS      VSS sg13_lv_nmos w=12u   l=0.13u ng=6
XMD41p   lo4b     lo4a     VDD      VDD sg13_lv_pmos w=24u   l=0.13u ng=12
XMD42n   LO4      lo4b     VSS      VSS sg13_lv_nmos w=30u   l=0.13u ng=15
XMD42p   LO4      lo4b     VDD      VDD sg13_lv_pmos w=54u   l=0.13u ng=27
XCW40    LO4      VSS cparasitic c=20f

* ------------------------------------------------------------------------------
* CLKSEQ, Johnson pair clocked by the master
* ------------------------------------------------------------------------------
* Four latches in a ring with one inversion give fLO/4. At this rate a weak
* long keeper is enough, and the pass gate overrides it. The ring has its
* own clock buffer, so it adds one small gate to the divider output.
XMCKAn   rk       mx       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMCKAp   rk       mx       VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMCKBn   rkb      rk       VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMCKBp   rkb      rk       VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1

XMC1in   CLKSEQ   rk       c1x      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC1ip   CLKSEQ   rkb      c1x      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC1fn   c1y      c1x      VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC1fp   c1y      c1x      VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC1kn   c1x      c1y      VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMC1kp   c1x      c1y      VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1

XMC2in   c1y      rkb      c2x      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC2ip   c1y      rk       c2x      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC2fn   c2y      c2x      VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC2fp   c2y      c2x      VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC2kn   c2x      c2y      VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMC2kp   c2x      c2y      VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1

XMC3in   c2y      rk       c3x      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC3ip   c2y      rkb      c3x      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC3fn   c3y      c3x      VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC3fp   c3y      c3x      VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC3kn   c3x      c3y      VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMC3kp   c3x      c3y      VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1

XMC4in   c3y      rkb      c4x      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC4ip   c3y      rk       c4x      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC4fn   c4y      c4x      VSS      VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMC4fp   c4y      c4x      VDD      VDD sg13_lv_pmos w=1u    l=0.13u ng=1
XMC4kn   c4x      c4y      VSS      VSS sg13_lv_nmos w=0.3u  l=1u    ng=1
XMC4kp   c4x      c4y      VDD      VDD sg13_lv_pmos w=0.3u  l=1u    ng=1

XMC5n    CLKSEQ   c4y      VSS      VSS sg13_lv_nmos w=1u    l=0.13u ng=1
XMC5p    CLKSEQ   c4y      VDD      VDD sg13_lv_pmos w=2u    l=0.13u ng=1
XCW15    CLKSEQ   VSS cparasitic c=10f

.ends npf_clkgen
