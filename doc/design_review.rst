==============================================================================
gonpathfilter design review
==============================================================================

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, working concrete cases by hand. A second set of
cases (R11, R12) came from a later reading of the plan. The changes made for
them, with the block levels of the first cut, were reviewed again in the same
way (R13 to R18). The first landing was then reviewed from its circuits and
held-out runs (R19 to R31), and the changes made for those findings were
reviewed once more from the specification and a description of the changed
plan alone, by hand calculation (R32 to R39). Each finding below gives the
failing case, its severity, the fix or the reason for none, and the run or
test that covers it.

1 Findings
==============================================================================

The table lists every finding in order. Runs named "bench X" are signoff
benches of signoff/gonpathfilter.toml; "pending" means the item stands in
signoff/pending with its reason. Every simulated figure is a schematic
figure; none comes from the model or an extracted layout yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transconductors biased near threshold need VDDG of 1.07 to 1.25 V at
       ss_cold, so the regulator drops out and g_m falls to a fraction.
     - blocks rows
     - Weak-inversion transconductors sized at ss_cold; VDDG 0.76 V at tt
       and 0.95 V at ss_cold.
     - bench loopstb prints vddg_v and dropout_v at each corner.
   * - R2
     - EN stops the sequencer's own clock, so dropping en_req froze it in
       Ready and the next burst began with PRE low and LOEN high.
     - blocks rows
     - en_req or rst_n low clears state, counters, READY and the
       synchroniser asynchronously; EN low clears the LOEN retiming flops.
     - bench function wakes after a burst cut in Settle; bench logic cuts
       bursts of random length in every mode with the clock stopped while
       en_req is low, and its reset test counts unknown outputs.
   * - R3
     - Dynamic divider nodes float in power-down and draw 50 to 150 uA at
       ff_hot.
     - blocks a row
     - Static latches with feedback in every divider stage.
     - bench pdown at ff_hot from an active burst. The operating-point
       check of clock generator nodes at each CLK2X level is pending.
   * - R4
     - Boosted gates exceed the 1.5 V rating on every wake, and adjacent
       phases conduct together.
     - reliability
     - Coupling about 0.85, gates approach their running level from below,
       non-overlap counted at VGB + 50 mV.
     - bench function prints vgs_peak_v; bench clkgen prints overlap_ps,
       which reads 18 ps at tt (open, pending).
   * - R5
     - Charge sharing through C_s dominates the damping; 800 ohm of R_d
       made f_RC 12 to 15 MHz.
     - blocks rows
     - f_RC budgeted as the sum of every conductance; R_d of 2.5 kohm.
     - bench core with gmon = 0 at 400 MHz, 800 MHz and 1 GHz.
   * - R6
     - A tone on fLO reads the baseband offset.
     - blocks mismatch rows
     - No tone on the fLO bin; gain read at fLO from the tones around it;
       the bin's content printed as centre_bin_mv.
     - tests/test_resp.py holds a large fLO component in both phase signs.
   * - R7
     - CI time does not fit the run count.
     - margin
     - Shortest coherent window per frequency, least counts in resp,
       reltol of 1e-3, the first resp run timed.
     - the resp run time below; the 30 minute aim is listed in pending.
   * - R8
     - The model leaves out node capacitance and output conductance.
     - blocks a row
     - The model takes C_X, C_O and g_out from the core.
     - npfmodel holds C_X, C_O and g_out as parameters
       (tests/test_model.py); the model bench that measures them is
       pending.
   * - R9
     - Output stage budget leaves out its load pole and temperature drift.
     - margin
     - Gain budgeted into the real load, bias from an rsil replica.
     - bench outstage at each corner.
   * - R10
     - LO path power above its line.
     - margin
     - 48 um input switches; LO path at 4.0 mW at 1 GHz.
     - bench clkgen prints clk_power_mw; bench resp prints power_mw.
   * - R11
     - At 400 MHz the budget allowed f_RC of 3.5 to 5 MHz against f_b of
       8 MHz, a ratio up to 2.3 and a 2.7 dB dip at the centre that no row
       saw.
     - blocks a flat top
     - R_d of 2.5 kohm across I and Q puts f_b/f_RC near 1.2 at 400 MHz
       (bench core with gmon = 0, tt); resp prints ripple_db.
     - project row ripple_400 (at most 1 dB) in bench resp.
   * - R12
     - Drivers resting high in power-down left the gates near 1.9 V while
       VCM collapsed, about 1.7 V gate-to-channel at every burst end; the
       function bench cut its burst before the LO ran and missed it.
     - reliability
     - Drivers rest at EN: low in power-down, high only in Settle. The
       function bench ends its second burst from Ready and wakes again.
     - project row switch_stress (at most 1.4 V) in bench function.
   * - R13
     - A re-enable within about 5 ns of a burst ended from Ready finds the
       gates still near 0.63 V, and the rising drivers lift them to up to
       1.75 V with the baseband at VSS.
     - reliability
     - None yet. A minimum power-down time or a small gate clamp to VSS
       while EN is low would bound it.
     - pending (reenable_stress); no bench case with a short gap yet.
   * - R14
     - At EN the eight gates rise together and push 6 to 11 pC back into
       VGB; a weak sink leaves VGB high when LOEN starts, so phases overlap.
     - blocks rows
     - The start-up bench carries the real core, so the kick at EN is in
       its load (56 ns at tt). The larger kick is at LOEN, not EN: about
       13 pC leaves VGB as the drivers leave their Settle level, and at
       ss_cold VGB collapsed to 0.05 V and the filter lost its gain. Not
       fixed yet.
     - bench resp at ss_cold (gain -38 dB at 800 MHz); pending
       (vgb_drive).
   * - R15
     - R_d was added without recomputing f_RC, g_m and the gain and
       rejection budgets; with C_O counted, f_RC at 800 MHz is about
       10.7 MHz and the ideal rejection drops to about 39 dB.
     - margin
     - The budgets stand on measured figures instead: gain 2.9 dB,
       rejection 41.3 dB at 800 MHz, tt.
     - bench resp at every corner.
   * - R16
     - The noise-figure estimate leaves out R_d, whose noise current is
       comparable to the charge-sharing conductance's.
     - measurement
     - The estimate will include R_d.
     - pending with the model (noise_figure_model).
   * - R17
     - The wake tone at fLO + 10 MHz sits 18 MHz from the centre that C_s
       pulls down, on the skirt; the 200 ns window reads a step late.
     - measurement
     - Tone moved to fLO - 10 MHz. The centre stamp is kept: it reads a
       linear ramp exactly and a step late, never early.
     - tests/test_function.py (ramp cases).
   * - R18
     - The gain at fLO as the mean of the two tones one step away reads
       0.3 to 0.5 dB low, since both sit on the slope of the shifted
       passband.
     - measurement
     - Gain read at fLO from a cubic spline through the tone gains, within
       0.2 dB on the 3.33 MHz grid.
     - tests/test_resp.py (shifted passband case).
   * - R19
     - VGB collapses at every LOEN: the drivers leave their Settle level
       and about 13 pC leaves VGB through the gate resistors (0.72 V to
       -0.02 V at tt, 64 ns to recover; no recovery at ss_cold, where the
       filter lost its gain).
     - blocks rows
     - Charge-matched compensation: LOC, a buffer of the drivers' release,
       steps the other way through 12 pF and 0.67 kohm into VGB, with the
       time constant of a gate network. Running the LO through Settle was
       dropped (it only moves the charge earlier, R27), and so was a
       one-high, three-low rest pattern (gate stress, R26).
     - bench function prints vgb_dip_v and vgb_recovery_ns at every
       corner (ss_cold: 65 mV, 3.9 ns); rows gain_800, wake_800 at ss_cold.
   * - R20
     - The divider does not divide at 1 GHz at ss_cold: the slave's storage
       node takes about 600 ps against a 200 ps master window.
     - blocks rows
     - New clock generator: a non-overlapping NAND pair at 2 fLO clocks the
       master and slave latches, with keepers from the first inverter.
     - bench clkgen prints fmax_ghz at every corner and at the crossings.
   * - R21
     - The LOEN retiming clear is incomplete: EN low forces only each
       master's set state, so with the divider parked with sq high the
       drivers ran for about one LO period at the next EN.
     - blocks a row
     - Every retiming stage is cleared by EN low to its Settle level, and
       rb is NAND(EN, release), so LOC is high in power-down.
     - bench clkgen prints early_pulses over bursts started from both
       parked divider states.
   * - R22
     - Block benches used ideal stand-ins (VGB and VCM from sources, E
       sources for VDDG, an ideal LO with 40 ps gaps).
     - measurement
     - The clkgen bench carries the real core and bias block; the core
       bench (one deck, parameter gmon) runs from npf_bias and npf_clkgen
       into npf_outstage.
     - benches clkgen and core.
   * - R23
     - The VDDG replica (1/8 of a signal inverter) sets the current of all
       four transconductors; about 5% sigma of f_b at 85 C.
     - margin
     - 16 separate units of the transconductor's own finger, moved into the
       core to sit at the centroid of the transconductors. Fixed-seed
       operating points at ff_hot (24 seeds): transconductor current sigma
       5.2% before, 3.6% after; the replica's share 3.8% before, 1.2% after.
     - four fixed-seed samples of resp at ff_hot, 400 MHz, run outside CI:
       ripple 0.63 to 0.90 dB against 1 dB; the row itself is pending.
   * - R24
     - wake_ns read 16 to 44 ns late on exponential rises and 31 ns early on
       an overshoot (200 ns window stamped at its centre).
     - measurement
     - Hann-weighted fits over 40 ns spans with the tone's image and the
       blocker as neighbours (design notes, section 5.5).
     - tests/test_function.py, exponential and overshoot cases, within 5 ns
       and never early.
   * - R25
     - Gate stress at the ss, -40 C, 1.32 V crossing: about 1.44 V with the
       bias block's VGB, over the 1.4 V row.
     - reliability
     - VGB moved about 0.2 V below the switch threshold, switches widened
       to 64 um.
     - project row switch_stress_hv (ss_cold at 1.32 V) on bench clkgen.
   * - R26
     - A rest pattern with one phase high and three low overshoots the
       running gate level by a quarter of the swing (1.72 V at the 1.32 V
       crossing).
     - reliability
     - Not used.
     - none needed.
   * - R27
     - Running the LO through Settle moves the same 13 pC earlier; the wake
       becomes 233 to 300 ns at ss_cold.
     - blocks a row
     - Not used; compensation instead (R19).
     - none needed.
   * - R28
     - The sequencer cannot count a minimum power-down time (CLKSEQ stops
       with EN); a 5 ns gap left the gates near 0.63 V and lifted VGB to
       1.53 V at the next EN.
     - reliability
     - A clamp at the middle of each gate's R_g to VSS while EN is low
       (about 6 ns), and LOC falls at EN to return the gates' charge.
     - bench function wakes 5 ns after a cut in Filter settling and 5 ns
       after a power-down from Ready; row switch_stress covers both.
   * - R29
     - Even-order products at 2 fLO about 17 dB under the in-band tones in
       the differential output.
     - measurement
     - Caused by the overlapping, unequal phases: with the non-overlapping
       clock they fell to -61 to -78 dBc (3 fLO stays 12 to 16 dB down,
       as the four-step read-back gives).
     - bench resp prints hd2_dbc and hd3_dbc.
   * - R30
     - A half-swing gap is no gap at the conduction level, where adjacent
       edges use 0.4 of the edge time.
     - blocks a row
     - The gap is measured at VGB + 50 mV on the real gate nodes, and VGB
       sits 0.2 V lower, near the middle of the swing.
     - project row clkgen_gap on bench clkgen at 400 MHz and 1 GHz.
   * - R31
     - The CI budget cannot be met by device count and windows alone; the
       locked rows force about 420 CPU-minutes at the landed speed.
     - CI
     - xtrtol=3 with method=trap (design notes, section 5.8), then shorter
       pdown and startup decks.
     - the CPU sum printed at the end of the CI run.
   * - R32
     - A clamp on the gate node itself holds 1.5 V (tt) to 1.8 V (ss, -40 C,
       1.32 V) from gate to drain while the LO runs, over the 1.4 V row.
     - reliability
     - The clamp moved to the middle of R_g, where the swing is halved
       (about 1.27 V at the crossing).
     - review arithmetic; the switch itself is held by switch_stress.
   * - R33
     - At the first LO fall after rest the gate dips to -0.80 V at ff_hot,
       and a clamp on the gate conducts backwards, about 2.6 pC that LOC
       does not return.
     - margin
     - The mid-R_g clamp sees about half the dip.
     - bench function prints vgb_max_v and vgb_dip_v.
   * - R34
     - If the cleared retiming levels put LOC low in power-down, EN would
       push 21 pC into VGB.
     - margin
     - Held: rb is NAND(EN, release), so LOC is high in power-down and
       falls with EN.
     - bench function, vgb_max_v.
   * - R35
     - At ss_cold the bias settles in about 100 ns, after LOEN (90 ns with
       n_settle of 16 at 800 MHz).
     - margin
     - Kept: the wake at ss_cold reads 140 ns with n_settle of 16 (bench
       function), so the late bias costs no row.
     - row wake_800 at ss_cold.
   * - R36
     - The wake fit leaves the fLO line out; a line above about 1.5% of the
       tone is refused, and 10 to 20% could be misread.
     - measurement
     - The function bench prints flo_line_dbc with the wake (-72 dBc at
       ss_cold). A record with a strong fLO line stays a listed miss.
     - tests/test_function.py (listed misses and the level test).
   * - R37
     - At 0.6 CPU-s per simulated ns the budget keeps about 2% slack once the
       model's transistor run and the extracted core are added.
     - CI
     - Closed: a response window of half a step's period, shorter function,
       clock generator and power-down decks and one instance for the
       replica mirror's sixteen copies (design notes 5.15 and 5.19).
     - clean-clone CI runs of commits ad831e6 (172.3 CPU-minutes) and
       4dfdc50 and e1e77aa (186.0 and 193.7 for the same simulations,
       with the ripple mismatch row at ff_hot).
   * - R38
     - Switch stress at the 1.32 V crossing leaves about 30 mV for signal.
     - margin
     - Closed: inputs up to -15 dBm per tone keep the switches at 1.31 V
       or less at that crossing; -5 dBm reaches 1.44 V (design notes,
       section 7, and the datasheet).
     - function bench at ss, -40 C, 1.32 V, extracted core (signoff sim
       and scratch copies with the tone level raised).
   * - R39
     - The master output also clocks the CLKSEQ ring, so the two quadrature
       selects carry unequal loads.
     - blocks a row at 1.2 GHz
     - The ring has its own clock buffer.
     - bench clkgen, fmax_ghz.
   * - R40
     - A CLK2X a few percent off 50% duty, as a kit clock buffer gives,
       loses the narrower LO pair near 1 GHz at ss_cold.
     - interface
     - Datasheet and README require 50% duty at the pin.
     - None; the benches drive 50%.

2 Cases that held
==============================================================================

The second review also worked these cases through and found them sound: a
burst cut from Filter settling or Ready now stresses the gates by at most
1.3 V; a burst cut in Settle and woken at once, or a wake from a settled
power-down, lifts them by 1.12 V; the kick down at LOEN start leaves at most
0.9 V across the oxide and finds no junction on the gate net; the split
LOEN retiming lets no two phases conduct together while one pair still rests
high; the gates settle in 10 to 15 ns against a Settle of 72 to 180 ns; the
tone grid keeps fLO and +/-150 MHz on whole and odd steps, with even-order
and in-band third-order products off the measured bins; the leftover start
transient moves a tone bin by about 0.01 dB; and a one-section core at
reltol = 1e-3 agreed with a 1 ps fixed step within 0.02 dB in band and
0.09 dB at 150 MHz.

The review of the changed plan also found these sound: the compensation's
time-constant match over the corners (rppd moves about 1% over temperature,
and resistor and capacitor corners move both branches alike; the LOC driver
at ss_cold leaves about 0.5 pC, some 30 mV on VGB); the residual charge at
LOEN from the lines' duty, inversion charge and the release skew; the gate
stress at EN and after a 5 ns re-enable from Settle (about 1.24 V); VGB
below VDD at EN falling from Settle; the power-down leakage of the new
parts; non-overlap by construction, with the conduction level near 30% of
the swing at every supply; the parked divider states and the whole first
pulse; and the wake fit on smooth envelopes.

3 CI time
==============================================================================

The first complete schematic was timed one bench run at a time with
``signoff sim`` at the typical corner, on one core each while other runs
shared the machine. The times and the run counts of ``signoff run`` are
listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated span
     - Time of one run
     - Runs in signoff run
   * - resp, 400 MHz
     - 733 ns
     - 1409 s
     - 7
   * - resp, 800 MHz
     - 535 ns
     - 1174 s
     - 7
   * - resp, 1 GHz
     - 472 ns
     - 1329 s
     - 7
   * - function, 800 MHz
     - 850 ns (now 770 ns)
     - 1844 s
     - 3
   * - startup
     - 300 ns
     - 601 s
     - 3
   * - pdown, ff_hot
     - 700 ns
     - 987 s
     - 1
   * - loopstb
     - operating point and AC
     - about 40 s
     - 3

The runs add up to about 580 minutes of CPU time measured with other runs
sharing the machine. The whole ``signoff run`` then took 4248 s for its spec
check with other work on the machine, and 2517 s (42 minutes) on 8 otherwise
idle cores, against an aim of 30 minutes and a limit of 120. Device evaluation
takes 90% of each run (about 2 ms per Newton iteration for some 350 PSP
devices), and the clock generator holds half of the devices. The aim was
listed as open until the later rounds below met it.

After xtrtol=3 and method=trap (design notes, section 5.8), the response
bench at 1 GHz took 381 CPU-s for 472 ns on an idle core, against 717 s
before, and the pdown and startup decks were shortened to 490 ns and
220 ns. The estimate from single runs on an idle core is listed below,
with the deck lengths of the current benches.

.. list-table::
   :header-rows: 1

   * - Runs
     - Before
     - Now
   * - 7 resp at 400 MHz, 732 ns
     - 91.6 min
     - 48.7 min
   * - 7 resp at 800 MHz, 485 ns
     - 77.5 min
     - 41.3 min
   * - 7 resp at 1 GHz, 472 ns
     - 83.9 min
     - 44.6 min
   * - 3 function, 955 ns
     - 65.8 min
     - 35.0 min
   * - 3 startup and 1 pdown
     - 31.3 min
     - 11.0 min
   * - 7 clkgen
     - 29.5 min (3 runs)
     - about 37 min
   * - 3 loopstb
     - 2.0 min
     - 2.0 min

The clean-clone ``.ci/run`` of commit ebb6600 ran eight simulations at once
on 8 cores, took 42 minutes, and its simulations used 302 CPU-minutes
(the children's user and system time of ``signoff run``), more than the
estimate because eight runs at once slow each run. Both are above the
200 CPU-minutes a 2-core CI machine allows. Later rounds (design notes 5.12
to 5.19) brought the clean-clone run of commit ad831e6 to 172.3
CPU-minutes and 25 minutes on 8 cores.
