# gonpathfilter

gonpathfilter is a hard macro for IHP SG13G2: a tunable fourth-order N-path band-pass filter for a duty-cycled 0.4 to 1.0 GHz receiver, placed between the LNA and the mixer. Two 4-path sections share one 25% four-phase LO and take the input through 1 pF series capacitors. Polyphase inverter transconductors across each section's 25 pF baseband capacitors shift section 1 to fLO + f_b and section 2 to fLO - f_b, and an rsil-loaded stage subtracts the two, which gives a flat-topped passband that follows fLO. A SystemVerilog sequencer wakes the filter from power-down in under 150 ns. The macro runs from one 1.08 to 1.32 V supply from -40 to 85 C and uses sg13_lv MOS, cap_cmim, rppd and rsil only.

## 1 Block diagram

The signal path and the control blocks are shown below.

```
 IN_P/IN_N --+-- C_s -- switch bank 1 == C_d (I,Q) + gm(I->Q), gm(Q->-I) -- read-back 1 --+
             |                                                                          +-- npf_outstage (1 - 2) -- OUT_P/OUT_N
             +-- C_s -- switch bank 2 == C_d (I,Q) + gm(I->-Q), gm(Q->I) -- read-back 2 --+
 CLK2X -- npf_clkgen (/2, 25% phases, gated drivers) -- LO1..LO4 --> both banks ; CLKSEQ --> npf_seq
 npf_seq (SystemVerilog): en_req -> EN, PRE, LOEN, READY ;  npf_bias: VDDG, VGB, VCM, VBN, precharge
```

Each switch gate takes its LO phase through a 2 pF coupling capacitor and rests at VGB, about 0.2 V under the switch threshold, through R_g. When the LO starts, the mean of the four LO lines falls by three quarters of VDD; the clock generator's output LOC then steps the other way through a matched 12 pF and 0.67 kohm network into VGB, so the gates' charge is returned and VGB holds. A clamp at the middle of each R_g empties the gates while EN is low, so a burst may start a few ns after the last one ends. Adjacent LO phases come from the two sides of a non-overlapping pair at 2 fLO, so they never conduct together. LO2 and LO4 take their width from the high half of each CLK2X period and LO1 and LO3 from the low half. Near 1 GHz at the slow corner, a CLK2X a few percent off 50% duty loses the narrower pair of phases; a CLK2X taken through a kit clock buffer fails there in this way.

## 2 Results

The figures below come from one `signoff run` of signoff/gonpathfilter.toml on commit e1e77aa, with CLK2X at 50% duty, in a clean clone with `.ci/run`, which ended in SIGNOFF PASS (run folders build/signoff/gonpathfilter/spec/BENCH/CORNER). The core in every bench is the extracted layout (Magic's extraction with its fingers merged back into the schematic's devices); the clock generator, bias block and output stage are schematics with estimated wire loads, and the sequencer is co-simulated. Mismatch is four fixed-seed samples at tt, and four at ff_hot for the ripple row that says so. Only the last three rows come from the model, on parameters that its bench measured in the same run. Every locked row is met at every corner and in mismatch; the model's noise figure estimate misses its stretch row, and what is not met stands in signoff/pending.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch, tt | Bench |
|---|---|---|---|---|---|---|
| Gain at 800 MHz, re matched load | at least -3 dB | 2.29 dB | 0.41 dB | 2.61 dB | 1.84 to 2.52 dB | resp |
| 3-dB bandwidth at 400 MHz | 12 to 40 MHz | 25.1 MHz | 16.9 MHz | 35.0 MHz | 25.5 to 26.0 MHz | resp |
| 3-dB bandwidth at 1 GHz | 12 to 40 MHz | 27.0 MHz | 18.6 MHz | 36.7 MHz | 27.6 to 28.5 MHz | resp |
| Rejection at +/-150 MHz, 800 MHz, worse side | at least 30 dB | 41.0 dB | 43.6 dB | 37.4 dB | 38.8 to 40.9 dB | resp |
| Passband ripple at 400 MHz (project row) | at most 1 dB | 0.27 dB | 0.07 dB | 0.68 dB | | resp |
| Passband ripple at 400 MHz, mismatch sample at ff_hot (project row) | at most 1 dB | | | 0.54 to 0.72 dB | | resp |
| Supply power at 1 GHz | at most 20 mW | 13.0 mW | | | | resp |
| Wake-up to within 1 dB, 800 MHz | at most 250 ns | 131.5 ns | 143.4 ns | 119.7 ns | | function |
| Wake-up 5 ns after a power-down from Ready (project row) | at most 250 ns | 131.5 ns | 143.4 ns | 119.7 ns | | function |
| In-band over +150 MHz gain, 800 MHz | at least 30 dB | 41.7 dB | 45.1 dB | 37.6 dB | | function |
| Input switch gate stress, four bursts (project row) | at most 1.4 V | 1.05 V | 1.14 V | 1.12 V | | function |
| Input switch gate stress at ss, -40 C, 1.32 V (project row) | at most 1.4 V | | 1.28 V | | | clkgen |
| Power-down current | at most 10 uA | | | 3.53 uA | | pdown |
| Clock generator node off its rail in power-down, CLK2X running (project row) | at most 0.15 V | | | 0.103 V | | pdown |
| Worst loop phase margin (VDDG regulator) | at least 45 deg | 66.7 deg | 73.6 deg | 63.5 deg | | loopstb |
| Bias start-up from zero state | at most 150 ns | 86.4 ns | 102.8 ns | 70.8 ns | | startup |
| Least LO phase gap at VGB + 50 mV, 400 MHz / 1 GHz (project row) | at least 0 ps | 8.8 / 6.1 ps | 15.6 / 28.2 ps | 6.9 / 4.1 ps | | clkgen |
| Highest fLO that the divider divides (project row) | at least 1.2 GHz | 1.85 GHz | 1.22 GHz | 2 GHz (top of the sweep) | | clkgen |
| LO pulses before LOEN (project row) | 0 | 0 | 0 | 0 | | clkgen |
| Sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 (2,000 bursts, 768 reset checks) | | | | logic |
| Sequencer setup and hold slack, slow / fast corner, 5% derate | at least 0 ns | 0.63 and 0.23 / 1.59 and 0.07 ns, 0 routing violations | | | | flow |
| Model against transistors, rejection at +/-150 MHz, 800 MHz | at most 2 dB | 0.16 dB | 0.47 dB | 0.23 dB | | model |
| Model rejection at +/-400 MHz, 800 MHz (stretch) | at least 45 dB | 57.7 dB | 60.4 dB | 54.5 dB | | model |
| Model noise figure estimate, 800 MHz (stretch) | at most 12 dB | 19.4 dB | 19.0 dB | 21.1 dB | | model |

The two wake-ups read alike at each corner. Other figures of the same run: the gain at 1 GHz is 0.82 dB at tt, -1.89 dB at ss_cold and 1.81 dB at ff_hot, and the rejection at 1 GHz is 38.6, 41.2 and 35.6 dB. Products of the read-back at 3 fLO lie 12 to 16 dB below the strongest in-band tone at every corner and fLO, as a four-step read-back gives, and those at 2 fLO 43 to 61 dB below (bench resp, hd3_dbc and hd2_dbc; the shorter window resolves the 2 fLO products to a few dB only). The output carries a line at fLO 26 to 31 dB below the in-band tone, the read-back of the baseband offsets (function, flo_line_dbc). At 1 GHz the LO path takes 6.9 mW at tt with a 52 ps gate edge (clkgen), and VGB moves by 20 mV at tt and 69 mV at ss_cold when the LO starts, returning within 50 mV in 4.1 ns or less (function, vgb_dip_v and vgb_recovery_ns). The VDDG loop has 63 to 74 deg and the VGB follower's loop 116 to 117 deg of phase margin (loopstb, pm_vgb_deg in its log).

The datasheet (doc/datasheet.rst) gives the model's parameters at each corner and the curves. The tone gains of five resp runs of that CI run (extracted core) are plotted below.

![Response of the extracted core at 400 MHz, 800 MHz and 1 GHz](doc/resp.png)

### Drawn core

The core is drawn (doc/core_layout.png) and checked by signoff/npf_core.toml, which ended in SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, LVS match of 273 devices and 27 ports, and the planted layout fault caught. Its figures are listed below; all come from the extracted core.

| Figure | Value | Source |
|---|---|---|
| Core size | 572 x 489 um, 0.280 mm2 (the plan's budget of 0.15 mm2 is a stretch row, missed) | npf_core.area_um2 |
| Wiring capacitance | 7.38 pF | npf_core.wiring_fF |
| C_d, each of four, tt | 25.43 pF, spread 0.011% (project row, at most 0.5%) | core_caps |
| P and M of one C_d to the rest of the core | 20.6 fF apart at worst (project row, at most 25 fF) | core_caps |

The whole `.ci/run` of commit e1e77aa took 28 minutes on 8 cores and its simulations used 193.7 CPU-minutes, printed at the end of the run, against the 200 that a 2-core CI machine allows; the run of commit 4dfdc50, with the same simulations and the same figures, used 186.0, so the sum varies by some 4% from run to run. By the wall time of each run folder of the later run, the response bench took about 121 of them (25 runs), the function bench 25, the clock generator bench 24, the model bench 11, the start-up bench 6 and the power-down bench 4 (design notes 5.18 and 5.19 say where the time goes). The four planted faults (layout, logic, regulator, output stage) were each caught.

## 3 Pins

The macro's pins are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN_P, IN_N | input | RF input from the LNA, 100 ohm differential, AC coupled inside |
| OUT_P, OUT_N | output | RF output to the mixer, up to 0.5 pF per side, DC level about 0.75 V |
| CLK2X | input | clock at 2 fLO, rail to rail, 50% duty at the pin |
| EN | input | bias and clock enable from the sequencer |
| PRE | input | baseband precharge to VCM while high |
| LOEN | input | LO enable, retimed inside |
| CLKSEQ | output | fLO/4, clock of the sequencer |

## 4 Modes

The sequencer (rtl/npf_seq.sv) runs on CLKSEQ after a two-flop synchroniser of en_req. The modes are listed in the table below. EN follows en_req at once, and en_req low clears the state, the counters and READY asynchronously, so every burst starts from Settle. While LOEN is low the LO drivers rest at the level of EN: low in power-down and high in Settle.

| Mode | EN | PRE | LOEN | READY | Leaves when |
|---|---|---|---|---|---|
| Power-down | 0 | 1 | 0 | 0 | en_req rises |
| Settle | 1 | 1 | 0 | 0 | n_settle CLKSEQ cycles have passed |
| Filter settling | 1 | 0 | 1 | 0 | n_ready more cycles have passed |
| Ready | 1 | 0 | 1 | 1 | en_req falls |

## 5 Use

The project needs these tools on the machine: `signoff`, the project's sign-off command, whose last line is its verdict (only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending), which runs Magic and netgen for the core's extraction and LVS; ngspice 45 with XSPICE and the ivlng co-simulation library; Icarus Verilog; KLayout with its Python module; Python 3 with venv; and the IHP SG13G2 PDK under $PDK_ROOT. The sequencer's flow needs Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME. The Makefile puts numpy, scipy, matplotlib and pytest into build/venv itself.

The main job runs the response bench at 800 MHz at the typical corner on the schematic and prints the response figures. It takes about 7 minutes on one core.

```
make resp
```

`make gds` draws the core into build/gds/, and `make extract` extracts it with Magic and merges the extracted fingers back into the schematic's devices (build/extracted/npf_core_merged.spice), which every whole-circuit bench then simulates in place of the core's schematic.

The checks (the drawn core and its extraction, pytest, then `signoff run` on every configuration in signoff/, then the open items and the CPU time of every simulation) run with:

```
.ci/run
```

The block benches at the crossings of the specified ranges (ss at -40 C and 1.32 V, ff at 85 C and 1.08 V, and each process corner with the other corner's passives) run outside CI with `make crossings`, which writes its configuration into build/crossings.

## 6 Files

The repository holds the items below.

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, npf_top at the top |
| layout/ | klayout.db scripts of the drawn core (one section, the C_d array, the top cell), the kit's layer table they share, and the picture |
| rtl/ | the sequencer and its co-simulation wrapper |
| npfmodel/ | the LPTV model of the macro: figures at one fLO (`python3 -m npfmodel PARAMS.toml --flo 8e8`), a sweep over fLO (`python3 -m npfmodel.sweep PARAMS.toml OUTDIR`), and the model bench that measures its parameters and compares it with the transistors (`python3 -m npfmodel.bench`, run by signoff) |
| verif/ | the sequencer's self-checking testbench and reset test (Icarus) |
| flow/ | the sequencer's configuration, constraints and run script for the stock OpenROAD flow |
| benches/ | ngspice decks, one per bench, and their shared includes |
| npfmeasure/ | the measurement scripts the decks run after simulation |
| scripts/ | the CPU-time log of the sign-off runs, and the finger merge of the core's extraction |
| tests/ | pytest cases of the measurement code and the finger merge on records with known answers, and the planted faults |
| signoff/ | the sign-off configurations (the macro on its benches, the drawn core), the locked limits and the open items |
| doc/ | datasheet, design review, design notes, the response plots and the layout picture |

The datasheet is doc/datasheet.rst. doc/model_response.png is build/model/response.png, written by `make model`. doc/resp.png is generated by `python3 -m npfmeasure.plot` from the resp run folders of the run named in section 2, and doc/core_layout.png by `klayout -zz -r layout/picture.py` from build/gds/npf_core.gds.

## 7 Open items

signoff/pending lists every row that is not met and every part that is not built yet, with its reason. At the time of writing these are the estimated noise figure of the model against its 12 dB stretch row, the metal density of the C_d array, the in-band accuracy of the CI's time step at ss_cold against tighter references, the phase gap's margin if the switch gates carry the fringe capacitance that the extraction leaves out, and the CI's CPU time on a slower host (444.9 CPU-minutes in the clean-clone run of commit d6385f8, with the same simulations as the run of section 2). CI prints the list at the end of each run.
