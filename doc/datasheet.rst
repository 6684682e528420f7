==============================================================================
gonpathfilter datasheet
==============================================================================

1 Description
==============================================================================

gonpathfilter is a tunable fourth-order N-path band-pass filter for a
duty-cycled 0.4 to 1.0 GHz receiver on IHP SG13G2, placed between the LNA
and the mixer. Its passband follows the LO: a clock at 2 fLO sets the centre,
and the 3-dB bandwidth stays between 16.9 and 36.7 MHz over the corners
at 400 MHz and 1 GHz. Signals
150 MHz from the centre are rejected by 37 dB or more at 800 MHz. The macro
runs from one 1.08 to 1.32 V supply from -40 to 85 C, draws 13 mW at 1 GHz
and 3.5 uA in power-down, and wakes within 1 dB of its final gain in 143 ns
or less.

Two differential 4-path sections share one 25% four-phase LO and take the
input through 1 pF series capacitors. Polyphase inverter transconductors
across each section's 25 pF baseband capacitors shift section 1 to
fLO + f_b and section 2 to fLO - f_b, and a resistively loaded stage
subtracts the two. With f_b near the baseband pole the difference is a
flat-topped fourth-order passband. A SystemVerilog sequencer, clocked at
fLO/4 by the macro, enables the bias, holds the baseband at its common mode,
then releases the LO and raises READY.

The clock generator divides CLK2X by two and decodes the four LO phases
from a non-overlapping pair at 2 fLO. LO2 and LO4 take their width from the
high half of each CLK2X period and LO1 and LO3 from the low half. Near
1 GHz at the slow corner, a CLK2X a few percent off 50% duty loses the
narrower pair of phases; a CLK2X taken through a kit clock buffer fails
there in this way.

The signal path and the control blocks are shown below.

.. code-block:: text

    IN_P/IN_N --+-- C_s -- switch bank 1 == C_d (I,Q) + gm(I->Q), gm(Q->-I) -- read-back 1 --+
                |                                                                          +-- output stage (1 - 2) -- OUT_P/OUT_N
                +-- C_s -- switch bank 2 == C_d (I,Q) + gm(I->-Q), gm(Q->I) -- read-back 2 --+
    CLK2X -- clock generator (/2, 25% phases, gated drivers) -- LO1..LO4 --> both banks ; CLKSEQ --> sequencer
    sequencer: en_req -> EN, PRE, LOEN, READY ;  bias: VDDG, VGB, VCM, VBN, precharge

2 Pins
==============================================================================

The macro's pins are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IN_P, IN_N
     - input
     - RF input from the LNA, 100 ohm differential source, AC coupled inside
   * - OUT_P, OUT_N
     - output
     - RF output to the mixer, up to 0.5 pF per side, DC level about 0.75 V
   * - CLK2X
     - input
     - clock at 2 fLO, rail to rail, 50% duty at the pin
   * - EN
     - input
     - bias and clock enable, from the sequencer
   * - PRE
     - input
     - baseband precharge to VCM while high, from the sequencer
   * - LOEN
     - input
     - LO enable, from the sequencer, retimed inside
   * - CLKSEQ
     - output
     - fLO/4, clock of the sequencer

The sequencer npf_seq has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - CLKSEQ
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en_req
     - input
     - burst request from firmware, asynchronous
   * - n_settle[5:0], n_ready[5:0]
     - input
     - CLKSEQ cycles in Settle and in Filter settling, static during a burst
   * - en, pre, lo_en, ready
     - output
     - EN, PRE and LOEN of the macro, and READY to firmware

3 Modes and sequencing
==============================================================================

The sequencer moves through the modes of the table below. EN follows
en_req at once, because CLKSEQ only runs while EN is high. en_req low or
rst_n low clears the state, the counters, READY and the two-flop
synchroniser of en_req asynchronously, so every burst starts from Settle.
A count of 0 acts as 1.

.. list-table::
   :header-rows: 1

   * - Mode
     - EN
     - PRE
     - LOEN
     - READY
     - Leaves when
   * - Power-down
     - 0
     - 1
     - 0
     - 0
     - en_req rises
   * - Settle
     - 1
     - 1
     - 0
     - 0
     - n_settle CLKSEQ cycles have passed
   * - Filter settling
     - 1
     - 0
     - 1
     - 0
     - n_ready more cycles have passed
   * - Ready
     - 1
     - 0
     - 1
     - 1
     - en_req falls

LOEN rises 2 + n_settle CLKSEQ cycles after en_req. The bias settles within
103 ns of EN at every corner (startup bench, CI run of section 4), so n_settle should give Settle at least
85 ns (n_settle = 17 at 800 MHz, ceil(85 ns x fLO / 4) in general). The
gain is within 1 dB of its final value 120 to 144 ns after en_req at
800 MHz with n_settle = 16 and n_ready = 24 (function bench, extracted
core, CI run of section 4). While LOEN is low the LO
drivers rest high, and a matched network returns the switch gates' charge
to VGB when the LO starts, so VGB moves by 69 mV or less (function bench,
extracted core, CI run of section 4). A clamp empties
the switch gates while EN is low, so a burst may start 5 ns after the last
one ends, from any mode, and wakes as fast as from a long power-down.

The timing of the sequencer is listed in the table below, from the stock
OpenROAD flow for ihp-sg13g2 with CLKSEQ at 3.333 ns (fLO = 1.2 GHz) and a
5% derate (bench flow in the CI run of section 4, routed, 129 cells).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - Setup slack
     - 0.63 ns
     - 1.59 ns
   * - Hold slack
     - 0.23 ns
     - 0.07 ns
   * - Routing violations
     - 0
     - 0

4 Electrical characteristics
==============================================================================

The figures below come from the transistors with CLK2X at 50% duty,
with the core as its extracted layout and the clock generator, bias block
and output stage as schematics with estimated wire loads, in one
clean-clone CI run of commit
e1e77aa (``signoff run signoff/gonpathfilter.toml``), which ended in
SIGNOFF PASS. Mismatch figures are
four fixed-seed samples at tt. Gain is referred to the voltage that a
matched 100 ohm load would see.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Gain
     - fLO = 800 MHz
     - 2.29 dB
     - 0.41 dB
     - 2.61 dB
     - at least -3 dB
   * - Gain
     - fLO = 1 GHz
     - 0.82 dB
     - -1.89 dB
     - 1.81 dB
     -
   * - 3-dB bandwidth
     - fLO = 400 MHz
     - 25.1 MHz
     - 16.9 MHz
     - 35.0 MHz
     - 12 to 40 MHz
   * - 3-dB bandwidth
     - fLO = 1 GHz
     - 27.0 MHz
     - 18.6 MHz
     - 36.7 MHz
     - 12 to 40 MHz
   * - Rejection at +/-150 MHz, worse side
     - fLO = 800 MHz
     - 41.0 dB
     - 43.6 dB
     - 37.4 dB
     - at least 30 dB
   * - Rejection at +/-150 MHz, worse side
     - fLO = 1 GHz
     - 38.6 dB
     - 41.2 dB
     - 35.6 dB
     -
   * - Passband ripple
     - fLO = 400 MHz
     - 0.27 dB
     - 0.07 dB
     - 0.68 dB
     - at most 1 dB
   * - Supply power
     - fLO = 1 GHz
     - 13.0 mW
     -
     -
     - at most 20 mW
   * - Power-down current
     - LO gated
     -
     -
     - 3.53 uA
     - at most 10 uA
   * - Wake-up to within 1 dB
     - fLO = 800 MHz
     - 131.5 ns
     - 143.4 ns
     - 119.7 ns
     - at most 250 ns
   * - Bias start-up from zero state
     -
     - 86.4 ns
     - 102.8 ns
     - 70.8 ns
     - at most 150 ns
   * - Switch gate to channel, peak
     - four bursts, 800 MHz
     - 1.05 V
     - 1.14 V
     - 1.12 V
     - at most 1.4 V
   * - Highest fLO that the divider divides
     -
     - 1.85 GHz
     - 1.22 GHz
     - above 2 GHz
     - at least 1.2 GHz

In the mismatch sample the gain at 800 MHz lies between 1.84 and 2.52 dB,
the bandwidth between 25.5 and 26.0 MHz at 400 MHz and between 27.6 and
28.5 MHz at 1 GHz, and the rejection at 800 MHz between 38.8 and 40.9 dB.
In four fixed-seed samples at ff_hot the ripple at 400 MHz lies between
0.54 and 0.72 dB. In power-down every clock generator node that drives a
gate stays within 0.103 V of its rail at ff_hot while CLK2X runs.
At ss, -40 C and 1.32 V the switch gate reaches 1.28 V. With the in-band
tone and a blocker 150 MHz above it at equal level, the peak switch gate to
channel voltage there reads 1.29 V at -25 dBm per tone, 1.31 V at -15 dBm
and 1.44 V at -5 dBm (function bench at 800 MHz, extracted core, design
notes section 7), so inputs up to -15 dBm per tone keep the switches
within the 1.4 V stress limit. The output holds a
line at fLO 26 to 31 dB below an in-band tone, the read-back of the
baseband offsets, and products at 3 fLO 12 to 16 dB below the in-band tones,
as a four-step read-back gives.

The switch gates couple a common-mode line at 2 fLO onto the baseband
nodes, and the transconductors' current and g_m grow with its square. The
extracted core, whose baseband nodes carry the capacitance of the C_d
array's wiring, reads 0.79 mW of transconductor supply at tt and 800 MHz;
the core's schematic reads 0.87 mW and 0.45 dB more gain (core bench,
design notes 8.8).

5 Typical curves
==============================================================================

The response of the transistors at 400 MHz, 800 MHz and 1 GHz at tt and at
800 MHz at the other corners is plotted below, read tone by tone from the
response bench of the CI run of section 4 (extracted core).

.. image:: resp.png

The model's response at tt is plotted below beside the transistors' tones
of the same run at 400 MHz, 800 MHz and 1 GHz. The model's parameters are
those that the model bench measured at tt in that run, at 800 MHz
(``python3 -m npfmodel.compare``).

.. image:: model_vs_transistors.png

The in-band gain at 790 MHz against time from en_req is plotted below at
each corner, from the function bench of the same run (40 ns sliding fit,
n_settle = 16, n_ready = 24; ``python3 -m npfmeasure.wakeplot``).

.. image:: wake.png

The model's response over a wider offset range is plotted below. It was
computed with the hand-filled typical parameters of tests/cases/model_tt.toml
by ``make model``, so it is a model figure, and its gain reads about 0.7 dB
above that of the measured parameters.

.. image:: model_response.png

The drawn core is shown below.

.. image:: core_layout.png

6 Model
==============================================================================

The model (npfmodel) treats each section as a linear periodically
time-varying network. One side of the differential circuit is solved, each
floating C_d counting as 2 C_d to ground. Within each of the LO's segments
(the four phases and the gaps or overlaps between them) the network is
linear and time-invariant, so each segment is solved with a matrix
exponential, and the periodic steady state gives every harmonic transfer
H_n(f) from the input at f to the output at f + n fLO exactly. The
transconductors shift the sections by

    f_b = g_m / (2 pi (2 C_d + C_p)),

which is g_m / (4 pi C_d) for a floating C_d alone. Each C_d sees the
source through the switches a quarter of the period per polarity, so the
baseband pole of one section with ideal switches is

    f_RC = (G_s + 2 / R_d + g_out) / (2 pi C_d),  G_s = 1 / (R_s + 2 R_on),

the classic 1 / (pi N R C) with N = 4. The series capacitors move the
centre down by about fLO C_s / (2 pi C_d). The output stage is a gain with
one pole. With f_b = f_RC the difference of the two sections is maximally
flat and 2.83 f_RC wide.

The noise figure is an estimate, because ngspice has no periodic noise
analysis: the thermal noise of the source, the switches and R_d and the
.noise densities of the transconductors are folded through every
f_out - n fLO up to |n| = 64, and the output stage's input-referred noise is
added.

The model bench measures the parameters at each corner from block runs of
the extracted core, the bias block and the output stage (.op, .ac and
.noise of the core held in a static state at the VCM that the bias block
makes, and the switch gates of its own whole-macro transient). The g_m
mismatch is the RMS of three fixed-seed mismatch samples of the same runs.
The parameters of the CI run of section 4 are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - C_d, each of four
     - 25.40 pF
     - 27.88 pF
     - 22.92 pF
   * - C_p, each baseband net
     - 1.159 pF
     - 1.151 pF
     - 1.164 pF
   * - C_s
     - 1.005 pF
     - 1.104 pF
     - 0.905 pF
   * - C_X, switch node
     - 238 fF
     - 239 fF
     - 237 fF
   * - R_on, input and read-back switch
     - 18.0, 144 ohm
     - 19.4, 155 ohm
     - 18.3, 146 ohm
   * - Phase gap at VGB + 50 mV
     - 9.3 ps
     - 20.6 ps
     - 7.5 ps
   * - R_d
     - 2.51 kohm
     - 2.73 kohm
     - 2.29 kohm
   * - g_m, g_out of one transconductor
     - 2.94, 0.34 mS
     - 2.10, 0.19 mS
     - 3.77, 0.52 mS
   * - g_m mismatch, sections and I/Q (RMS)
     - 0.6%, 1.5%
     - 2.5%, 1.9%
     - 1.1%, 1.3%
   * - Output stage gain, pole
     - 1.72, 1.20 GHz
     - 1.54, 1.20 GHz
     - 1.82, 1.27 GHz

The model's figures at 800 MHz on those parameters are compared with the
bench's own whole-macro transient in the table below. Both read the
rejection on a 10 MHz tone grid with the response bench's code, so the
transistors' figures differ slightly from those of section 4.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Rejection at +/-150 MHz, model
     - 40.79 dB
     - 43.17 dB
     - 37.81 dB
     -
   * - Rejection at +/-150 MHz, transistors
     - 40.63 dB
     - 42.70 dB
     - 37.58 dB
     -
   * - Model against transistors
     - 0.16 dB
     - 0.47 dB
     - 0.23 dB
     - at most 2 dB
   * - Rejection at +/-400 MHz, model
     - 57.7 dB
     - 60.4 dB
     - 54.5 dB
     - at least 45 dB (stretch)
   * - Noise figure, model estimate
     - 19.4 dB
     - 19.0 dB
     - 21.1 dB
     - at most 12 dB (stretch), missed
   * - Peak split from the g_m mismatch, model
     - 0.06 MHz
     - 0.14 MHz
     - 0.14 MHz
     -

The estimated noise figure misses its stretch limit by 7 to 9 dB. The output
stage, the read-back switches and the transconductors add the most. Input
near 3 fLO and 5 fLO folds into the passband 4.6 and 8.2 dB below an
in-band input (model, hand-filled typical parameters), because the series
capacitors pass the LO's odd harmonics almost unfiltered.

7 Area
==============================================================================

The drawn core measures 572 x 489 um (0.280 mm2). Most of it is the common-
centroid array of the four 25 pF baseband capacitors in cap_cmim. The clock
generator, bias block, output stage and sequencer are not drawn yet.

8 Open items
==============================================================================

Every row of the specification that is not met or not built stands in
signoff/pending, which CI prints. At the time of writing these are the
estimated noise figure of the model against its 12 dB stretch row, the
metal density of the capacitor array, the in-band accuracy of the CI's
time step at ss_cold (up to 0.25 dB from a tighter reference) and the
margin of the LO phase gap at ff_hot, 1 GHz if the switch gates carry the
fringe capacitance that the extraction leaves out (0.2 ps instead of
4.1 ps), each with its reason. The CI run of section 4 used 193.7 of the
200 CPU-minutes that its budget allows (186.0 in a run of the same
simulations on commit 4dfdc50). The clean-clone CI run of commit d6385f8,
with the same simulations on a host about 1.7 times slower per core, used
444.9 (design notes 5.22), and that miss stands in signoff/pending.
