==============================================================================
gonpathfilter design notes
==============================================================================

Each entry is a failure met while designing, with its cause and its fix. The
figures are schematic figures from the bench named in the entry. Where no
bench is named, they come from a scratch deck of the block with a lumped
load, run with ``signoff sim`` at the corner named, which is not kept in the
repository. None comes from the model or an extracted layout.

1 Clock generator
==============================================================================

1.1 Divider stuck
   The master latch took its input from the slave's storage node, which only
   a weak keeper holds, so the two nodes shared charge and the divider never
   toggled. The master now takes the buffered slave output.

1.2 Runt LO pulses
   The phase decoder let the latch outputs start each pulse and the input
   clock end it. With 100 to 200 ps of latch and buffer delay against a
   250 ps quarter period this left runt pulses. The decoder now uses the
   latch outputs only, and the LOEN retiming flops moved to the latch edges,
   so the first pulse stays whole.

1.3 Duplicate device names
   In each clearable latch an nMOS and a pMOS shared one instance name, and
   ngspice kept one of them. They were renamed.

1.4 Bridge passed X to the sequencer
   An adc_bridge with in_low below in_high passes X during an edge, and
   Icarus counted 0, X, 1 as two rising edges, so the counts ran short. A
   single threshold at VDD/2 fixed it. The d_cosim output delay, 1 ns by
   default, is set to 20 ps.

1.5 Sequencer outputs unknown in power-down
   The clock stops with EN, so the outputs could stay unknown until a clock
   edge. They are gated by the asynchronous clear, so power-down outputs
   never depend on flop state.

1.6 Skew for non-overlap
   Weakening the pull-up after the decoder and the pull-down before the last
   stage to open a gap between phases left the pulses incomplete, and the
   gates stayed flat. The 2 um pull-up was restored; the phases still
   overlap by 18 ps per period at the conduction level at tt and 65 ps at
   ss_cold (plain ngspice runs of the bench's circuit at 1 GHz with the
   bias block's VGB and VCM). The new clock generator makes the gap by
   construction (1.10 to 1.20).

1.7 Interlock at the driver output
   Holding each phase until the previous LO had fallen skipped phases. Each
   stage from decoder to LO takes about 55 ps at tt, so the interlock added
   about 150 ps to every rising edge in a 250 ps slot, and a late phase used
   up the next phase's decode window. It was dropped.

1.8 Cross-coupled quadrature outputs at ss_cold
   NOR pairs that let each quadrature output rise only after its complement
   has fallen gave no overlap, a 32 ps gap and a 44 ps edge at tt (bench
   clkgen). At ss_cold the pair loaded the divider's storage nodes, so the
   divider missed toggles, and once fed from driven nodes its series pMOS
   took 90 to 100 ps to rise, which shrank three decode windows to 100 to
   150 ps against a decoder-to-driver chain of about 250 ps, and no LO
   pulses came out. The divider's quadrature outputs changed one stage
   apart from their complements, which gave two transitions a one-stage
   overlap and two a one-stage gap. This cell was replaced (1.10 to 1.20).

1.9 Divider at 1.2 GHz at ss_cold
   The divider fails at fLO = 1.2 GHz at ss_cold (plain ngspice run of the
   cell with the bench's load). The receiver's 4 um pull-up stretches the
   high phase of its clock and leaves the master too short a transparent
   phase. A 10 um pull-up and an 8 um clock nMOS fixed the clock's duty at
   1 GHz, but 1.2 GHz still failed in the variant tried. The new divider,
   clocked by the non-overlapping pair, divides up to 1.22 GHz at ss_cold
   (bench clkgen, swept clock).

1.10 Non-overlapping pair fed from buffered phases
   The first non-overlapping pair at 2 fLO fed each gate from the other
   phase's buffered output, which made a loop of about six stages, and pb
   collapsed at tt. Each gate of the cross-coupled pair now feeds back from
   the other gate's own output.

1.11 Unequal phase widths from clock skew
   One inverter of skew between ck and ckb made pa 47 ps wider than pb at
   tt, and an always-on pass gate meant to pull the edges together was too
   weak at ss_cold. ck now takes one inverter and ckb two, with a
   cross-coupled pair between them, which gave 210 and 213 ps at tt.

1.12 Latch lost new data at ss_cold
   The hold loop of a latch ran through two inverters and closed before
   they had settled, so new data was lost at ss_cold. The keeper now comes
   from the first inverter, and keepers of 0.3u/0.5u, which beat a 1u pass
   gate at ss_cold, became 0.3u/1u.

1.13 Gap against pulse survival
   Skewing the driver chain toward a fast falling edge took the least gap
   at the conduction level from -32 to +42 ps at tt, but killed pulses of
   about 180 ps at ss_cold (bench clkgen, 1 GHz). The chain is kept
   balanced, and the gap must come from the non-overlapping pair, whose
   delay grows at the slow corner with everything else.

1.14 Decode from nodes that drive pass gates
   The first latches of the new divider fed both a pass gate and a decoder
   from the same node. The pass gate kicked the select at its phase edge
   and clipped LO1 and LO4 by 25 to 60 ps at ss_cold. The divider now
   writes both nodes of each latch through clocked inverters, holds them
   with a weak cross-coupled pair, and the decoders read nodes that carry
   gate load only.

1.15 Slow non-overlapping pair
   With 1.5 um pull-ups the NAND pair's rising delay was about 100 ps at
   ss_cold, so pa and pb were only about 170 ps wide at 1 GHz and the
   driver chain swallowed them. The pair now uses 3 um devices.

1.16 Receiver skew at ss_cold
   The extra inverter on ckb made it lag ck by 46 ps at ss_cold, which
   starved pb (164 ps against 211 ps for pa). A transmission gate in the ck
   path over-corrected, because a transmission gate passing mid-rail at
   1.08 V and -40 C is far slower than an inverter. The ck inverter is now
   sized against the two stages of ckb.

1.17 Gap from weak devices
   A weak feedback nMOS in the NAND pair gave 11 ps more gap at ff_hot,
   but pb collapsed to 124 ps at ss_cold: a gap made with weak devices
   grows much faster at the slow corner than at the fast one. It was
   dropped. The least gap at the conduction level is now 6.8 ps at ff_hot,
   8.7 ps at tt and 27.7 ps at ss_cold at 1 GHz (bench clkgen), and 2.4 ps
   at ss, -40 C, 1.32 V.

1.18 Latch written from one side
   A differential latch written from the ground side only lost to its 3 um
   pair pMOS at ss_cold, and a 1 um pMOS took more than 300 ps to restore
   the other node. Both sides are now written by clocked inverters.

1.19 Clock device at the ground end
   With the clock device at the ground end of the receiver stack, a CLK2X
   that keeps running in power-down pumps charge through the middle node,
   about 1 uA at ff_hot. The EN device now sits at the ground end.

1.20 Parked state set on one node
   A bench initial condition on one latch node left the weak pair half
   set, and the check that the divider starts from each parked state
   failed with that node at 0.57 V. The bench sets both nodes.

1.21 Narrower phase pair with an off-duty CLK2X
   pa is high while CLK2X is low and pb while it is high, so LO1 and LO3
   take their width from the low half of each CLK2X period and LO2 and LO4
   from the high half: with CLK2X high for 45% of a 2 GHz period, LO1 and
   LO3 were 227 ps wide and LO2 and LO4 161 ps (scratch deck of the
   clock generator's schematic, 1 pF on each LO, plain ngspice at tt). Near
   1 GHz at the slow corner the decoder and driver chain swallows a pulse
   much narrower than a 50% clock gives (sections 1.13 and 1.15), so a
   CLK2X a few percent off 50% loses the narrower pair. The benches square
   a symmetric source up with a kit inverter on a supply at VDD, which
   gives about 50% at the pin, so no bench showed it. The cell is
   unchanged; the pin tables require 50% duty at the CLK2X pin.

2 Filter core
==============================================================================

2.1 Forward-biased junctions with the transconductors off
   With VDDG at 0 and VCM still live, the unpowered inverters' pMOS drain
   junctions were forward biased, pulled the baseband to 85 mV and damped
   the sections (half-width 19.9 MHz, core bench with the transconductors
   off, tt). In the open-loop bench VCM and VGB
   now drop with VDDG, so the baseband rests at VSS. The same path
   discharges C_d whenever VDDG falls while the baseband is charged, which
   the power-down sequence allows for by precharging to VCM.

2.2 Tone on an even grid multiple
   A core bench tone at 100 MHz offset was an even multiple of the 2 MHz
   grid and fell on the image of another; the post script refused the run.
   It moved to 102 MHz.

2.3 Supply power from a plain mean
   The transconductor power was a plain mean over uneven time steps and
   read 0.72 to 0.87 mW depending on the run. It is now a time integral.

2.4 Core bench on stand-in sources
   The core benches took VDDG, VCM and VGB from E sources at other
   currents than npf_bias, and an ideal LO with 40 ps gaps, so their
   figures could not feed the model. One deck (bench core, parameter gmon
   for the transconductors on or off) now drives the core from npf_bias
   and npf_clkgen and loads it with npf_outstage. At tt, 800 MHz, with the
   transconductors on, section 1 is centred 3.9 MHz above fLO and section 2
   15.8 MHz below it, with half-widths of 10.4 and 11.2 MHz. With them off,
   both sit 5.2 MHz below fLO with a 9.3 MHz half-width.

3 Bias generator
==============================================================================

3.1 Regulator gain at ss_cold
   The VDDG error amplifier gave only 17 to 19 dB of loop gain at ss_cold
   (bench bias), because its input pair, with the inputs near 0.95 V, was
   driven into triode. The pair and its loads now run in weak inversion
   (32 um devices).

3.2 Regulator phase margin
   Raising the error amplifier's g_m took the phase margin from 38 to
   35 deg. A 2 pF compensation capacitor from the pass gate to VDD and a
   192 um pass device give 60 to 73 deg over the corners (bench bias).

3.3 VGB slew
   About 18 pF of gate coupling sits behind the gate resistors, and a
   class-A follower at 23 uA started in 115 to 170 ns. A 10:1 output mirror
   and an EN-triggered RC pulse of about 70 ns, which adds tail current to
   both amplifiers, bring the start to 40 ns at tt and 87 ns at ss_cold
   (bench bias).

3.4 VBN drift while the LO is gated
   VBN moved by about 1.7% while the LO was gated, because the floating
   read-back nodes pull the output stage's gates through the coupling
   capacitors and the beta multiplier's positive feedback raised the node's
   impedance. VBN is now taken from a separate diode outside the loop at
   twice the current.

3.5 Slow core start at ss_cold
   Long boost mirrors loaded the core's gate node. Short 0.5 um mirrors and
   a weaker start-up device fixed it.

3.6 Regulator without its load
   With no transconductor on VDDG the phase margin falls to 5 to 12 deg.
   The four transconductor cells are wired straight to VDDG inside the
   macro, so the loop always carries them, and the cell says so.

3.7 Gate bias lost at every LOEN
   With the drivers resting high in Settle, the mean of the four LO lines
   falls by three quarters of VDD when the LO starts, and about 13 pC left
   VGB through the gate resistors within some 10 ns. VGB fell from 0.72 V
   to -0.02 V at tt and needed 64 ns to recover, and at ss_cold it never
   did. A charge-matched network now returns that charge: LOC, a buffered
   copy of the drivers' release, steps the other way through 12 pF and
   0.67 kohm into VGB, whose time constant with the LOC driver matches a
   gate network's (9.5 ns at tt, measured on one network alone). VGB now
   moves by 50 mV or less at LOEN at tt, ff_hot and the ss, -40 C, 1.32 V
   crossing, and by 73 mV at ss_cold with a stand-in clock (schematic,
   short wake decks of the macro at 800 MHz).

3.8 Replica shift from a difference of currents
   The first attempt to move VGB 0.2 V lower put a resistor between the
   replica's gate and its reference, fed from the difference of two mirror
   currents. The replica's current became small and sensitive at ss_cold,
   and VGB crept up to 0.65 V over 200 ns. The drop now sits at the
   replica's source, below VCM, carried by a copy of the core current, so
   the replica current is unchanged and it follows temperature as the
   subthreshold slope does.

3.9 Gate clamps conduct backwards
   Each switch gate is clamped to VSS by a 1 um nMOS while EN is low. At
   the first LO fall after rest the gate swings to -0.80 V at ff_hot, so
   the clamp's drain junction and channel conduct backwards (about 220 uA
   at -0.77 V) and lift VGB by up to 44 mV for a few ns. This is accepted.
   A longer clamp gate conducts more in this kit, and a 0.5 um clamp would
   halve the current at twice the time constant.

3.10 VGB start-up slower
   The compensation network and the lower replica level make VGB the last
   bias to settle: 79 ns at tt and 104 ns at ss_cold (bench startup),
   against 56 and 76 ns before, inside the 150 ns row.

3.11 Replica mirror copies slowed start-up
   The VDDG replica is now 16 separate units of one eighth of a signal
   inverter, each fed by its own mirror copy, so each unit draws its own
   mismatch. Sixteen copies of the L = 1 um mirror put about 300 um2 of gate
   on PGATE, and the bias bench's start-up went from 76 to 131 ns at tt,
   because the constant-gm core overshoots and then settles slowly through
   that capacitance. The core's mirrors and the copies are now L = 0.5 um
   at the same W/L, which gave 82 ns at tt and 94 ns at ss_cold (bench
   bias) for a 0.2 point rise in the core current's sigma.

3.12 Gate clamp overstressed while the LO runs
   The first gate clamps sat on the gate nodes themselves. A review of the
   changed plan by hand calculation found that, with the clamp's gate at
   VSS while the filter runs, its gate-to-drain voltage reaches the gate's
   high level, 1.5 V at tt and up to 1.8 V at ss, -40 C, 1.32 V, over the
   1.4 V row, and that it conducts backwards at the first LO falls after
   rest. Each R_g is now split in two halves and the clamp sits at the
   middle, where the LO swing is halved (about 1.27 V at that crossing), and
   is 2 um wide so the gates still empty in about 6 ns.

4 Output stage
==============================================================================

4.1 Low gain with 200 ohm loads
   200 ohm of rsil with 32 um devices gave only 0.5 dB at 800 MHz into
   0.5 pF. 48 um devices, 270 ohm loads and 1 pF coupling give 3.3 dB at tt
   and 2.2 dB at ss_cold for 4.0 mW (bench outstage).

5 Benches and measurement
==============================================================================

5.1 Co-simulated sequencer in an AC run
   d_cosim drives nothing at an operating point, and an Icarus image runs
   only once per deck, so the loop-gain run saw EN low and no loop. The
   loopstb deck drives EN, PRE and LOEN from static Settle levels through
   kit inverters instead. Every transient deck keeps the co-simulated
   sequencer.

5.2 Wake-up reading with a growing fLO component
   A component on the fLO bin that grows with the wake and is larger than
   the in-band tone moves wake_ns by 4 to 8 ns, because the sliding
   window's sidelobes pass the ramp's own spectrum. A Hann window two
   in-band periods long halved the error of a plain window. The large case
   stays in the test suite as a listed miss.

5.3 Whole-circuit transients too slow
   The first resp run at 800 MHz with reltol = 1e-4 had not finished after
   30 minutes (about 3 s of CPU per simulated ns, 90% of it in device
   evaluation). reltol = 1e-3 runs 2.6 times faster, and a 300 ns window on
   a 3.33 MHz grid at 800 MHz and 1 GHz shortens each run by a further
   third.

5.4 Gain read between two tones
   On synthetic responses of this filter's shape (hand calculation and a
   short numpy check), the mean of the two tones one step either side of
   fLO read 0.3 to 0.5 dB
   low, because the series capacitors pull the passband 6 MHz below fLO and
   both tones sit on its slope. The gain is read at fLO from a cubic spline
   through the tone gains, within 0.2 dB on the 3.33 MHz grid.

5.5 Wake-up read late, and early on an overshoot
   The 200 ns Hann window stamped at its centre read 16 to 44 ns late on
   exponential rises and about 31 ns early on a rise with 1.6 dB of
   overshoot (synthetic records with known answers). A short window alone
   did not serve: the output holds the in-band tone's image 20 MHz away at
   -26 dB (0.30 mV against 6.0 mV in the landed function run at tt), which
   a 12.5 ns window passed as 0.4 dB of ripple, and a 50 ns rectangle that
   nulls it read 15 to 30 ns early on the overshoots. The gain is now read
   from Hann-weighted least-squares fits over sliding 40 ns spans, with the
   tone's amplitude constant, linear and quadratic about the span's centre
   and the image and blocker as constant neighbours. The span and order were
   chosen on the synthetic cases of tests/test_function.py and that one
   record: exponential rises, overshoots and ramps read 0.7 to 1.3 ns late,
   and the landed tt record read 159 ns against 188 ns from the old window.
   A component on fLO, 10 MHz from the tone, is not fitted; one above about
   a third of the signal is refused as unsettled, which stays listed as a
   miss. The same run's fLO bin held 0.2 uV.

5.6 Measurement inputs cut short
   A function record that ended before the deck's stop time passed, and
   the switch stress then missed the last burst. A plan file cut inside a
   number could still parse (6.25e-0 reads as 6.25). The record must now
   reach the plan's tstop, and a plan file must end with the newline that
   the deck's echo writes.

5.7 Window past the record's end at some fLO
   The deck prints tstart to six digits, which can round it up by up to
   0.49 ps, and the response window then ended past the record at 21 of
   121 fLO values between 600 MHz and 1 GHz on the 3.33 MHz grid. The
   window check allows half a unit of the sixth digit of its start
   (tests/test_resp.py at 680 MHz).

5.8 trtol had no effect
   ngspice sets trtol to 1, whatever the options say, in any deck that
   holds an XSPICE A device, here the sequencer's bridges; the run log
   says "Reducing trtol to 1". That doubled the time points of every
   whole-circuit run (one adc_bridge on CLKSEQ alone took 40 ns of Settle
   from 3,645 to 7,226 accepted points). The option xtrtol=3 sets it back
   to 3, and with method=trap the 1 GHz response runs in 381 CPU-s instead
   of 717 (0.81 against 1.52 CPU-s per simulated ns), every tone within
   0.08 dB of a run at a fixed 1 ps step with reltol of 1e-4 (2,477 CPU-s).
   At xtrtol=7 with trap the tones at +/-150 MHz moved by up to 1.8 dB.

5.9 Breakpoint-free bench clock
   A bench clock made from a tanh of a sine, into the same kit inverter,
   moved the CLK2X edges by about 2 ps, the band edge by 0.13 MHz and the
   tones by 0.13 to 0.16 dB against the 1 ps reference, past the 0.1 dB
   allowed in band. The bench keeps the pulse source.

5.10 Operating-point probe read nothing
   In the merged core bench the operating-point probe of the transconductor
   current was missing, because .save limits the vectors that an op keeps
   as well as those of the transient. The probe currents are now saved too.

5.11 Smooth bench clock, second look
   The reference of 5.9 was driven by the pulse source, so that comparison
   measured the change of stimulus (CLK2X edges about 2 ps apart) rather
   than the time step. The response follows the clock's edges by that much,
   as it would follow any real clock source. Every transient bench now takes
   its clock from the smooth source, whose edges set no breakpoints, and the
   references of 5.14 were run with the same source. On the extracted core at tt and 800 MHz it
   took a response run from 244,558 to 219,844 iterations, with every tone
   within 0.009 dB in band and 0.05 dB at +/-150 MHz of the run with the
   pulse source (scratch copies of resp with ngspice's rusage).

5.12 Shorter benches for the CI budget
   The wake-up burst and the re-enabled burst of the function bench were
   cut from 420 and 330 ns to 300 ns. In the clean-clone CI run of commit
   a085257 the function bench's measurement then refused all three corners
   with "gain is not settled at the end of the burst", and the bursts were
   put back at 420 and 330 ns. That did not help: a single function run at
   tt on the extracted core with the longer bursts failed the same way. The
   gain read by the 40 ns sliding fit rippled by 0.5 dB with a 100 ns
   period for the whole burst. Cause: the extracted core's output holds a
   line at fLO 29 dB below the in-band tone (the read-back of the baseband
   offsets; 0.21 mV at tt), 10 MHz from the in-band tone, and a 40 ns span
   cannot resolve two lines 10 MHz apart, so the line beat with the tone.
   The schematic's line was weaker. Fix: the measurement takes the fLO
   line out of each burst at its settled level, fitted over the burst's
   last 100 ns, and refuses a line stronger than -20 dBc, where the part
   of a growing line left during the rise could move the reading by more
   than 0.1 dB. On the same record the gain then stayed within 0.01 dB
   over the last 50 ns, and the wake read 130.5 ns (tests/test_function.py
   holds a steady and a growing line 29 dB down). With the fix the bursts
   are 300 ns again: at ss_cold, the slowest corner, the function bench
   read a wake of 143.4 ns in both bursts and an fLO line of -32.1 dBc
   (scratch copy of function, extracted core).

   The burst cut inside Filter settling now ends 20 ns after LOEN instead
   of 60 ns; at ss_cold the next burst then woke in 142.4 ns with the same
   switch stress of 1.137 V (scratch copy of function).

   Opening the clock generator bench's window 30 ns after the Settle count
   instead of 70 ns was refused by the bench's own check that LOEN rises at
   least 50 ns before the window (ff_hot, 1 GHz, scratch copy of clkgen).

   The start-up bench stops 170 ns after enable, 20 ns past the row's
   limit. The clock generator bench spends 10 ns in power-down before the
   sweep burst (it spent 115 ns, a third of the run's time points) and
   sweeps the clock to 2 GHz instead of 4.5 GHz, where the time steps are
   shortest. A divider that still divides at the top of the sweep reads
   2 GHz.

5.13 Early LOEN in the response bench refused
   A Settle count of 30 ns with the window 55 ns earlier would have saved
   11% of each response run. At tt and 800 MHz it moved every tone by less
   than 0.03 dB, but at ss_cold and 1 GHz it moved the in-band tones by up
   to 0.54 dB and the bandwidth from 17.94 to 18.38 MHz, because the bias
   has not settled when the window opens (scratch copies of resp, schematic).
   The response bench keeps its 85 ns Settle.

5.14 Sparse solver and tolerance check
   KLU in place of the default sparse solver cuts the matrix factor time of
   a response run from 85 to 37 s of about 900 s, with every tone within
   0.006 dB in band and 0.06 dB at +/-150 MHz (resp at tt, 800 MHz,
   schematic). An .options line inside a deck does not reach xtrtol: a
   deck with xtrtol=4 gave the same iteration count as the configuration's
   xtrtol=3, so the time-step options live only in the configuration.
   At ss_cold and 1 GHz on the extracted core the two solvers' runs
   differed by up to 0.12 dB in band and 1.0 dB at +150 MHz, so at that
   corner the stopband tones are resolved to about 1 dB only. A reference
   run there at a fixed 1 ps step was started and stopped unfinished, so
   which of the two is closer is not known.

5.15 Response window of half a step's period
   The response bench's window was one period of the tone step (300 ns at
   800 MHz and 1 GHz, 500 ns at 400 MHz), a third to two fifths of each
   run. The tones sit at odd multiples of the step from fLO, so every
   difference between two tones is an even multiple, and half the window
   still holds whole periods of all of them; only the lines at fLO and its
   harmonics, which carry the read-back's offset and the clock, then fall
   half a bin from the nearest tones and leak into them (the fLO line is
   0.1 to 0.3 mV against some 6 mV of in-band tone). The measurement now
   fits the tones about fLO, 2 fLO and 3 fLO and the three fLO lines by
   least squares over the window instead of reading coherent bins. Full
   records of the old length (extracted core, scratch copies of resp) were
   read with the first half of their window and compared with the whole:
   at tt, 800 MHz every in-band tone within 0.04 dB and each blocker within
   0.1 dB; at ff_hot, 400 MHz the ripple 0.66 against 0.64 dB; at ss_cold
   the gain 0.10 to 0.12 dB lower, the bandwidth within 0.24 MHz and the
   rejection within 0.5 dB at 400 MHz, 800 MHz and 1 GHz. At ss_cold the
   two halves of the old window differ from each other by as much, so that
   is what the shorter window resolves there. A fit with a linear drift of
   the fLO line as well was worse conditioned and moved the tones by
   several dB. Each response run now has about two thirds of the time
   points (24,993 against 36,870 at tt, 800 MHz). The read-back products
   at 2 fLO, which lie 50 to 60 dB below the tones, are resolved to a few
   dB only in the shorter window.

5.16 Tolerance references and two refused savings
   Response runs at 800 MHz with reltol of 1e-4 and xtrtol of 1 (scratch
   copies of resp, extracted core) serve as references for the CI setting
   of reltol 1e-3, xtrtol 3 and trap. At tt the CI setting read every
   figure within 0.04 dB and 0.02 MHz of the reference (gain 2.307 against
   2.323 dB, rejection 40.98 and 41.39 against 41.02 and 41.42 dB); at
   ss_cold within 0.25 dB (rejection 44.14 and 44.19 against 43.94 and
   44.70 dB). The references took 718 and 781 CPU-s against 258 s.

   reltol of 2e-3 would have cut each response run by about a third (175
   against 258 CPU-s at tt, 800 MHz). In band it stayed within 0.07 dB,
   but the tones at +/-150 MHz moved by up to 2.2 dB at ss_cold, 800 MHz
   (46.17 against the reference's 43.94 dB), by 1.9 dB at ss_cold, 1 GHz
   and by 3 dB at ff_hot, 400 MHz. The rejection would then be resolved no
   better than the model is asked to agree with it, so the setting stays.

   A 3.33 MHz tone step at 400 MHz as well (a 150 ns window instead of
   250 ns) read the ripple at ff_hot as 0.37 against 0.67 dB and the
   bandwidth at tt 1 MHz narrow, because the 6.7 MHz tone spacing no longer
   resolves the two humps; it was not kept.

5.17 Sequencer bench
   The sequencer's testbench (bench logic) checks every output against a
   model of the modes table at each clock edge and after each asynchronous
   edge, over 2,000 bursts of random length cut in every mode, with en_req
   and rst_n edges just before, on and just after clock edges and the
   clock stopped while en_req is low. It found no fault in the RTL. Two
   behaviours it documents: a count of 0 acts as 1, so LOEN rises at the
   (2 + max(n_settle, 1))-th CLKSEQ edge after en_req; and in Icarus a
   flop whose clear is held low from time zero sees no falling edge and
   stays unknown, so both benches drive their inputs from time zero in
   their main process rather than in declarations. n_settle and n_ready
   are changed only while en_req is low; a change during a burst moves the
   end of the current mode and is not tested.

5.18 Where a whole-circuit run spends its time
   Sampled with perf over the first 120 ns of a response run (tt, 800 MHz,
   extracted core, scratch copy), 85% of the CPU time goes to the kit's PSP
   model (its evaluation and the libm calls under it), 0.7% to the rppd
   model and about 5% to KLU. ngspice's rusage on the whole run: 145,295
   iterations over 36,360 time points, 11,367 of them rejected, and a
   matrix load time of 331 of 365 s. An iteration limit of 40 per point
   left every count unchanged, so the rejected points are truncation
   rejections, not failed Newton steps; vntol of 1e-5 and abstol of 1e-10
   changed the iterations by less than 2%, and Gear took 37% more (first
   200 ns, scratch copies). The cost of a run is the number of MOS
   instances times the number of iterations, and the core, bias block and
   clock generator put 414 MOS instances into every whole-circuit run
   before the change of 5.19.

5.19 CI budget: one mirror instance and shorter bench timing
   Kept:

   - The sixteen mirror copies that feed the replica (npf_bias) are one
     instance with m = 16, 15 fewer instances in every whole-circuit run.
     The kit scales the threshold and mobility draws by 1/sqrt(m W L), as
     for sixteen instances; only the 2 nm length draw is no longer
     averaged, and at 0.5 um it moves the current by 0.25% (scratch DC
     run) against 1.6% from the shared XMC4. The bias bench at tt reads
     the same to five digits (VDDG 0.75962 V, VGB 0.59134 V, start 83.0
     ns, phase margin 66.7 deg), and resp at tt, 800 MHz reads gain 2.293
     against 2.307 dB, bandwidth 25.95 against 25.92 MHz and the same
     rejection, the difference of another time-step path (signoff sim,
     extracted core).
   - The last two bursts of the function bench last 250 ns instead of
     300 ns. Read again from the records of the clean-clone CI run of
     commit b2cc593 with the bursts ended 50 ns early, the wake and the
     switch stress read the same at all three corners, the selectivity
     within 0.23 dB and the in-band gain within 0.05 dB; ended 75 ns early
     the record at ss_cold was refused as not settled. A run at ss_cold
     (signoff sim, extracted core) read wakes of 143.4 and 143.4 ns against
     143.4 and 142.4 ns, selectivity 45.12 against 45.32 dB and the same
     1.137 V of stress. READY rises about 40 ns before the third burst
     ends, so it still ends from Ready.
   - The clock generator bench's first burst lasts 45 CLK2X periods
     instead of 61, and its window opens (n_settle + 2) CLKSEQ periods and
     60 ns after the second enable instead of (n_settle + 5) periods and
     70 ns, about 60 ns after LOEN, where its own check asks for 50 ns.
     At ss_cold (400 MHz, 1 GHz, 1 GHz at 1.32 V) and at ff_hot, 1 GHz
     (signoff sim, extracted core) the least gaps read 15.6, 28.2, -0.4 and
     4.1 ps against 15.6, 26.8, -0.5 and 4.1 ps in the CI run of commit
     b2cc593, the stress
     at 1.32 V 1.284 against 1.286 V, and the divider's highest fLO at
     ss_cold, 1 GHz 1.221 against 1.269 GHz, one cycle of the 4% sweep
     apart (1.223 GHz at 400 MHz in both). The iterations fell by 12 to
     17%.
   - The power-down bench averages its current from 200 to 275 ns after EN
     falls instead of 275 to 350 ns. Written out in a scratch copy of the
     deck of the CI run of commit b2cc593 at ff_hot, the supply current fell to 3.47 uA in the
     25 ns from 150 ns after EN fell and then stayed between 3.19 and
     3.52 uA. The shorter bench read 3.525 against 3.527 uA (signoff sim,
     extracted core).

   The clean-clone CI run of commit ad831e6 with these changes used 172.3
   CPU-minutes against 204.3 for commit 61a96cd, and ended in SIGNOFF
   PASS. Two effects of the single mirror instance show in it. The
   mismatch samples are other draws, because the kit draws its numbers
   instance by instance in netlist order: the gain at 800 MHz now spans
   1.84 to 2.52 dB against 2.24 to 2.80 dB, and the model bench's g_m
   mismatch between sections reads 2.5% at ss_cold against 3.8%. And the
   rejection at ss_cold, where the stopband tones lie furthest down, moved
   as far as a different time-step path moves it: 43.57 against 44.19 dB
   at -150 MHz in resp at 800 MHz (the reltol 1e-4 reference of 5.16 read
   43.94 dB), and 42.70 against 43.18 dB in the model bench's own
   transient, which took the model agreement at ss_cold from 0.005 to
   0.47 dB. At tt and ff_hot every nominal figure stayed within 0.1 dB
   (the rejection at 1 GHz; the gains within 0.02 dB), 0.04 MHz, 1 ns and
   0.4 ps. With the project row ripple_400_mismatch added (four more
   response runs at ff_hot, 400 MHz), the clean-clone CI run of commit
   4dfdc50 used 186.0 CPU-minutes and read every other figure the same.
   The run of commit e1e77aa, with the same simulations and the same
   figures, used 193.7: the sum varies by some 4% between runs on this
   machine, which leaves about 3% of the budget to spare at worst.

   Refused:

   - The response window opened earlier, with the same length. Read again
     from the 21 response records of the CI run, 0.5 time constant earlier
     moved the in-band tones by up to 0.19 dB and the ripple at ss_cold,
     400 MHz by 0.15 dB, and one time constant earlier moved the ripple at
     tt, 400 MHz by 0.43 dB. The baseband settles no faster than the four
     time constants allow.
   - A shorter response window with the same start. At 0.8 of the window
     the least-squares fit no longer separates the tones from the fLO lines
     and harmonic families half a bin away: the in-band gain moved by up to
     15 dB on the same records (0.1 dB at tt, 800 MHz).

5.20 Clock generator nodes in power-down
   The power-down bench now also reads, over its averaging span, how far
   each of the 54 clock generator nodes that drive a gate moves from its
   rail while CLK2X keeps running (figure clkgen_rail_v, project row
   pdown_clkgen_rails at most 0.15 V). At ff_hot every node stayed within
   7.3 mV of its rail but ckr, which dipped by 0.103 V at the CLK2X edges:
   with EN low its stack's middle node is open, and the clock device
   shares ckr's charge with it (signoff sim, extracted core). The inverters
   that ckr drives see a pMOS at 0.1 V of gate drive for a moment, which
   the power-down current of 3.53 uA already contains. The limit of 0.15 V
   is under 0.6 of the threshold at ff_hot, 0.26 V for the nMOS and 0.25 V
   for the pMOS at 100 nA W/L (scratch DC run, 1 um by 0.13 um devices);
   a node that nothing holds drifts towards mid-supply, far past it.

5.21 Tolerance references at 400 MHz and 1 GHz
   Response runs with reltol of 1e-4 and xtrtol of 1 (scratch copies of the
   decks of the clean-clone CI run of commit ad831e6, extracted core) took
   688 to 935 CPU-s, about three times the CI's runs. Against them the CI
   setting read:

   - tt, 400 MHz: every passband tone within 0.03 dB, ripple 0.269 against
     0.265 dB, rejection 43.44 against 43.48 dB on the worse side and
     47.92 against 48.32 dB on the other.
   - tt, 1 GHz: passband within 0.04 dB, both rejection tones within
     0.08 dB.
   - ss_cold, 400 MHz: passband within 0.04 dB, rejection 48.18 against
     48.25 dB on the worse side and 52.38 against 52.87 dB on the other.
   - ss_cold, 1 GHz: tones inside the 3-dB band within 0.17 dB and the
     passband's outer tones within 0.25 dB, bandwidth 18.58 against 18.76
     MHz, rejection 41.16 against 41.56 dB on the worse side and 44.01
     against 43.73 dB on the other.

   At the +/-150 MHz tones every difference is within 0.5 dB (0.51 dB at
   ss_cold, 800 MHz in 5.16), and on the worse side of these four runs the
   CI setting reads less rejection than the reference, by 0.04 to 0.40 dB.
   In band the setting holds 0.1 dB at tt and at ss_cold, 400 MHz, but not
   at ss_cold, 800 MHz and 1 GHz, where it reads up to 0.25 dB off. Every
   row keeps a margin far beyond that (the gain at ss_cold is 0.41 dB
   against -3 dB, the narrowest bandwidth 16.9 MHz against 12 MHz), and
   the reference's tolerances would take the CI to more than twice its
   budget, so the setting stays and the in-band difference at ss_cold
   stays listed.

   Three settings between the two were run at ss_cold, 1 GHz on the same
   deck (scratch copies of the CI run of commit 4dfdc50), with the CPU
   time against 209 s for the CI setting and the largest difference from
   the reference in band and over the passband:

   - xtrtol 2: 247 s, 0.03 and 0.06 dB, 0.16 dB at +/-150 MHz.
   - reltol 5e-4: 271 s, 0.04 and 0.08 dB, 0.21 dB at +/-150 MHz.
   - reltol 5e-4 and xtrtol 2: 312 s, 0.02 and 0.03 dB, 0.09 dB at
     +/-150 MHz.

   The cheapest, xtrtol 2, holds the 0.1 dB aim at 18% more time per run.
   The options reach every whole-circuit run, so it would take the CI's
   186.0 CPU-minutes to about 220, over the budget of 200.

5.22 CI budget on a slower host
   The clean-clone CI run of commit d6385f8, which changed documents only
   and ran the same simulations as that of e1e77aa (193.7 CPU-minutes),
   used 444.9 CPU-minutes and took 64 minutes on 8 cores. Its response
   deck at tt, 800 MHz (extracted core), rerun alone on the idle host with
   one thread, took 441 CPU-s against the 258 of section 5.16, so that
   host runs the kit's models about 1.7 times slower per core, and eight
   runs at once slow each run further. signoff's start-up file sets one
   thread a run, so threads are not the cause. No fix yet: the miss stands
   in signoff/pending as ci_time.

6 Whole macro at the corners
==============================================================================

6.1 No LO at ss_cold
   The whole macro gave -38 dB at 800 MHz at ss_cold (bench resp), against
   +2.9 dB at tt and ff_hot. A diagnostic run of the same deck, saving the
   LO and bias nodes, showed two causes. When LOEN starts, the drivers that
   rested high in Settle fall together, and the coupling capacitors must
   shift by three quarters of the swing; about 13 pC is drawn from VGB
   through the gate resistors within some 10 ns, while the VGB follower can
   source about 0.2 mA. VGB collapsed from 0.90 V to 0.05 V and had only
   recovered to 0.40 V 55 ns later, so the switches stayed off. In the same
   run LO2 stayed low after LOEN while LO1 ran (6.2). The charge was
   returned at its cause rather than sourced by a larger buffer (3.7), and
   the clock generator was rebuilt (1.10 to 1.20).

6.2 LO2 missing at ss_cold
   A diagnostic run of the landed macro at ss_cold, 800 MHz (LO and
   retiming nodes saved) showed ea, eb and rb released normally after
   LOEN, and the decoder p2b pulsing every period, but LO2 peaked at
   0.13 V. The slave output sq rose 95 ps and fell 27 ps later than
   quadrature with mq, so the mq and sq window that decodes LO2 was about
   200 ps at the NAND output, against about 400 ps for LO1. The four
   stages from decoder to LO line need more than about 250 ps of input
   pulse at ss_cold, so LO2's pulse died in the driver while LO1 and LO4
   ran. The divider is too slow there, the same cause as its failure at
   1 GHz. In the same run VGB fell from 0.90 V to 0.01 V at LOEN.

6.3 Whole macro at ss_cold after the repairs
   With the new clock generator, the compensation network and the lower
   VGB, the macro at ss_cold gave 1.16 dB of gain, a 19.4 MHz bandwidth
   and 43.6 dB of rejection at 800 MHz (bench resp), and woke in 140 ns,
   and in 141 ns after a 5 ns power-down from Ready, with 44.8 dB of
   selectivity, 1.13 V of switch stress and VGB moving 67 mV at LOEN
   (bench function). Both runs used the clock generator one revision
   before the final one; the CI run holds the final figures.


7 Crossings
==============================================================================

Each block's shortest bench was run once at the crossings of the specified
ranges, with ``signoff sim`` and corners of their own outside the CI
configuration (``make crossings`` writes one). All figures are schematic
figures. The bias block (bench bias) and the VDDG loop (bench loopstb) give
the figures below; the row limits are 150 ns for start-up and 45 deg for
phase margin.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up
     - Phase margin, VDDG / VGB loop
     - VDDG
     - Dropout
   * - ss, -40 C, 1.32 V
     - 85.3 ns
     - 66.7 / 119.9 deg
     - 0.961 V
     - 0.359 V
   * - ff, 85 C, 1.08 V
     - 71.0 ns
     - 63.4 / 114.4 deg
     - 0.571 V
     - 0.510 V
   * - ss transistors, bcs passives
     - 76.0 ns
     - 76.7 / 111.5 deg
     - 0.957 V
     - 0.123 V
   * - ff transistors, wcs passives
     - 77.1 ns
     - 64.0 / 121.8 deg
     - 0.563 V
     - 0.757 V

The clock generator (bench clkgen at 1 GHz, the switch banks, bias block and
output stage as its load) gives the figures below, on the final cell.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least gap at VGB + 50 mV
     - Divides up to
     - Gate to channel
   * - ss, -40 C, 1.32 V
     - 2.4 ps
     - 2.04 GHz
     - 1.27 V
   * - ff, 85 C, 1.08 V
     - 14.6 ps
     - 1.94 GHz
     - 0.84 V
   * - ss transistors, bcs passives
     - 28.8 ps
     - 1.27 GHz
     -
   * - ff transistors, wcs passives
     - 5.8 ps
     - 2.73 GHz
     -

The gate stress at ss, -40 C, 1.32 V is now held by its own project row
(switch_stress_hv) on the clock generator bench.

With input the stress grows slowly up to about -15 dBm. The function bench
at ss, -40 C, 1.32 V and 800 MHz, with the in-band tone and the blocker
150 MHz above it at equal level, read the following peak gate-to-channel
voltages of an input switch (extracted core; -40 dBm from signoff sim, the
other levels from scratch copies of its deck with the tone level raised):
1.281 V at -40 dBm per tone, 1.290 V at -25 dBm, 1.314 V at -15 dBm and
1.437 V at -5 dBm, where the switch node rises 1.44 V above the gate of a
switch that is off. At -15 and -5 dBm the measurement refused the wake-up as
unsettled; only the stress was read from the records. Inputs up to -15 dBm
per tone keep the switches inside the 1.4 V of the gate stress rows.

The core bench at 800 MHz (the core on the real clock generator, bias block
and output stage) and the output stage alone (bench outstage) give the
figures below on the final cells. The core bench's gain is that of the core
and output stage without the macro's input wiring, so it reads lower than
resp.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Core gain
     - Core bandwidth
     - Core rejection, worse side
     - Gate to channel
     - Output stage gain, 800 MHz / 1 GHz
   * - ss, -40 C, 1.32 V
     - 0.02 dB
     - 26.9 MHz
     - 41.4 dB
     - 1.29 V
     - 3.77 / 3.10 dB
   * - ff, 85 C, 1.08 V
     - -1.65 dB
     - 34.0 MHz
     - 38.1 dB
     - 0.85 V
     - 2.97 / 2.44 dB
   * - ss transistors, bcs passives
     - -1.06 dB
     - 28.7 MHz
     - 40.0 dB
     - 1.13 V
     - 2.37 / 2.02 dB
   * - ff transistors, wcs passives
     - -0.58 dB
     - 27.2 MHz
     - 41.0 dB
     - 1.02 V
     - 3.73 / 2.83 dB

No block stopped working at a crossing, and none missed a row's limit there.

8 Drawn core
==============================================================================

The core is drawn by layout/section.py (one switch bank with its two
transconductors), layout/cbb.py (the C_d array) and layout/core.py (the top
cell, the VDDG replica and the gate charge compensation). signoff/npf_core.toml
checks it with the kit's DRC deck, Magic and netgen, and simulates its
extraction in the capacitance bench.

8.1 Section 2 is no mirror image electrically
   The transconductors of section 2 run the polyphase rotation the other
   way (XGM2IQ takes I to -Q), so the mirrored section cell matches the
   schematic only with LO2 and LO4, and QP and QM, exchanged at its pins.
   LO1 and LO3 reach both sections by exact mirror routes. LO2 and LO4 are
   split at the midpoint of their two section pins, 8 um off the centre
   line, so each still has equal branches.

8.2 Every finger extracted as a device
   Magic lists each finger as its own transistor, 1,381 MOS in the core
   against 137 in the schematic, which would make every whole-circuit run
   several times slower. scripts/merge_fingers.py puts the fingers of each
   parallel group back into the schematic's devices, with the junction
   areas and perimeters summed, and keeps the 16 replica units of each kind
   as 16 devices because each takes its own mismatch draw. The benches
   simulate that netlist, and signoff matches it against the schematic.

8.3 Inner nets of the extracted core
   The extracted core is flat, so a probe of a switch gate reads
   xcore.xbank1_g1 rather than xcore.xbank1.g1. The clock generator,
   function and core benches probe the flat names, so a run of those
   benches on the core's schematic (signoff sim --schematic) needs the
   dotted names back.

8.4 Wire loads against the estimates
   The final floorplan's extraction holds 7.38 pF of wiring (pex of
   signoff/npf_core.toml). In its capacitance bench at tt each baseband net
   carries 1,316 fF to the rest of the core against 821 fF in the schematic,
   which held a 60 fF estimate, and each C_d reads 25.43 pF against
   25.11 pF, because P and M couple through their wiring. The LO lines
   inside the core carry 122 to 140 fF and each switch gate 53 to 55 fF
   against a 10 fF estimate (extracted netlist). On the first floorplan's
   extraction the response at tt and 800 MHz narrowed from 27.4 to 25.9 MHz
   and its gain rose from 2.63 to 2.70 dB against the schematic with its
   estimated wire loads (bench resp, scratch output folders).

8.5 Area
   The first floorplan measured 820 by 499 um (0.41 mm2), because the
   sections (179 by 137 um) sat low beside the 338 um array and left about
   0.13 mm2 empty above them. Each section now stacks its four phase units,
   its series capacitors and its transconductors in a column 60 um wide and
   365 um tall, and the core measures 572 by 489 um (0.28 mm2). The plan's
   budget of 0.15 mm2 is nearly filled by the C_d array alone (96 units and
   44 dummies at 28.5 by 34.3 um, 438 by 338 um), so it stands as a stretch
   row of the core's configuration.

8.6 Metal density
   The array's Metal5 covers 80.5% of its area against the 60% maximum of
   the kit's density rule for Metal5, and Metal4 7.6% against a 35%
   minimum. signoff runs density rules only on a finished tile, which the
   core is not, so the density is to be resolved with fill and slots when
   the macro is tiled.

8.7 Phase gap narrowed by the LO wiring
   In the first floorplan the LO lines inside the core carried 140 to
   158 fF, which the schematic's estimate had not held, and the gate edge
   at 1 GHz slowed from 44 to 54 ps at tt. The least gap at VGB + 50 mV
   fell from 8.7 to 3.6 ps at tt and from 6.8 to 2.4 ps at ff_hot at 1 GHz,
   and at tt with a 1.32 V supply to 0.3 ps (bench clkgen, extracted core).
   The smallest gap was always the one after LO1, whose branches were the
   longest. The top level's estimates for the LO lines, ENB and the bias
   rails had counted their runs across both banks, which the extraction
   now holds, so they were cut to the 50 um from the drivers and the bias
   block to the core's edge (10 fF each). With those and the compact
   floorplan of 8.5 the LO lines carry 122 to 140 fF inside the core and
   the gaps read 5.7 ps at tt, 4.1 ps at ff_hot and 2.2 ps at tt with
   1.32 V.

8.8 Transconductor power on the extracted core
   The core bench at tt, 800 MHz reads 0.789 mW of transconductor supply
   on the extracted core and 0.872 mW on the schematic, at VDDG of 0.7594
   and 0.7592 V. At the operating point, with the LO parked and VDDG,
   VCM and VGB held at the same values, both netlists draw 0.733 mW and
   put the baseband nodes at 0.3861 V (scratch .op decks on the cells of
   both runs), so the difference comes from the running LO. Written out
   from scratch copies of both runs, S1IP carries a line at 2 fLO of
   32.5 mV peak on the schematic and 20.5 mV on the extracted core, with
   the same 4.0 mV RMS of tones below 200 MHz. Each baseband node takes
   the gates of four switches on two opposite phases, so their gate
   coupling puts a common-mode line at 2 fLO on it. The transconductors'
   current grows with the square of that swing, since their devices run
   near weak inversion: the excess over the operating point is 0.139 mW
   for 26.7 mV RMS of ripple and 0.056 mW for 16.5 mV, a ratio of 2.5
   against 2.6 for the squares. Their g_m grows alike, which is the 0.45 dB
   of gain.

   Two causes were found, in scratch copies of the core bench:

   - The extracted baseband nodes carry more capacitance: 1.27 pF each at
     2 fLO with the node pairs driven in common mode, against 0.97 pF on
     the schematic (scratch AC decks), from the wiring and plates of the
     C_d array, which the cap_cmim model leaves out. 0.30 pF from each
     baseband node to VSS took the schematic from 0.872 to 0.823 mW and its
     ripple from 27.2 to 21.7 mV RMS, about 60% of the difference.
   - The extracted devices carry the kit's post-layout flag (pre_layout=0),
     which shortens the nMOS overlap length from 29.4 to 20.4 nm, the
     kit's estimate of the gate-to-contact fringe, and Magic's extraction
     adds back only the wiring (0.88 and 0.90 fF between S1IP and the two
     gates on it). With the flag set back to 1 on the extracted devices
     the power read 0.799 mW, about 12% of the difference. The same
     change narrowed the least LO phase gap at ff_hot, 1 GHz from 4.1 to
     0.2 ps (clkgen; gap_12, after LO1) and moved the ripple at ff_hot,
     400 MHz from 0.678 to 0.648 dB (resp; signoff sim on a scratch copy
     of the merged extraction). Silicon has both the fringe and the
     wiring, so the gap's margin at ff_hot is smaller than the extracted
     core shows; it stays listed (extracted_fringe).

   The remaining 0.024 mW is not traced to a cause.

9 Model
==============================================================================

9.1 Hand-filled parameters against the extracted core
   With parameters read from the netlists and estimated by hand, the model's
   rejection at +/-150 MHz came within 0.7 dB of the extracted core at tt
   and within 1.4 dB at ss_cold at 800 MHz, but 2.7 dB high at ff_hot,
   400 MHz, where g_m was a corner factor applied to the typical value. The
   model bench now measures every parameter at each corner; the hand-filled
   files in tests/cases stay as examples for the command line.

9.2 Baseband capacitance with the transconductors running
   Read from the running core, the capacitance between P and M came out
   negative (c_p of -5.7 pF), because the transconductors' common-mode
   control couples P and M through VDDG and VCM. The model bench reads C_d
   from a second, powered-down copy of the core in the same deck and takes
   C_p as the running node's total less 2 C_d, so the model's node
   capacitance is the running one.

9.3 KLU and .noise
   The configuration's options select KLU, which breaks .noise. The model
   bench's static deck adds .option sparse, and its log shows the default
   sparse solver in every analysis; its transient keeps KLU, as resp does.

9.4 Planted fault that the agreement row cannot catch
   With section 2's M device of the output stage at half its fingers, the
   model's rejection fell from 40.8 to 30.5 dB and the transistors' from
   40.6 to 31.0 dB at tt, so the agreement row held (0.55 dB) and neither
   rejection row missed. The model follows the circuit, which is its job.
   The project row stage_balance holds the gain imbalance of the two
   sections through the output stage, which the model bench measures, to
   2%; the fault reads 29.2%.
