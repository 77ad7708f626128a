# firgmcal

firgmcal is a self-calibrating second-order Gm-C bandpass channel filter centred on 15 MHz, for the FSK
data receiver of an implanted neuromuscular stimulator. It is built on IHP SG13G2 with sg13_lv devices.
After reset it measures the Gm/C ratio of a replica integrator against two periods of the 40 MHz
clock, sets one 6-bit DAC code that every transconductor shares, raises done and holds the code.
It is meant to need no production trim.

```
                 +------------------------------ core ------------------------------+
 inp, inn ------>|  filter: Gm1, Gm2, 3 x Gm3, 3 x Gm4 slices, C1, C2, output load  |----> outp, outn
                 |                                                                  |
 vrefp, vrefn -->|  replica: 3 slices, chopper, precharge, caps matched to node 2   |
      |          +-------^--------------------------^-------------------+-----------+
      |                  | vbp vbpc vbn vbnc        | pre chop          | repp repn
      v                  |                          |                   v
  divider ----taps-------+---------------------+    |             comparator <-- crefp, crefn
 (vcm vcmr vtp vtn)     bias <-- idac -- dac <-+----|--- therm, bin     |  strobe
                                          ^         |                   v
 iref ------------------------------------+     cal_logic (SAR, d_cosim) <-- clk, rst_n
                                                    |
                                                    +--> done, range_err, code[5:0]
```

## Results

Figures from the CI run of commit ff9a017 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25).
Every bench that holds the core simulates its extracted netlist; bias, DAC, divider, comparator and
the kit cells are schematics, and the gm bench (gm_gain, feedback_phase_margin) simulates one slice
and the bias cell from their schematics. model_f0 compares the Verilog-A model filter with the
transistor filter on the extracted core. signoff/firgmcal.toml ends in SIGNOFF OPEN with 21 of its
22 rows met: gm_gain misses at ss_hot, and so the fault booster_mirror_short, whose row it is,
cannot be judged. signoff/firgmcal_core.toml ends in SIGNOFF OPEN on its one pending row (Drawn
core, below). Both open items are listed in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| main_corners, tone.gain_db (dB) | -1.5 to 1.5 | -0.06 | -0.61 | -0.93 | 0.71 | met |
| f0_calibrated, cal.f0_mhz (MHz) | 14.25 to 15.75 | 14.72 | 14.99 | 15.24 | 14.74 | met |
| f0_stretch (stretch), cal.f0_mhz (MHz) | 14.7 to 15.3 | 14.72 | 14.99 | 15.24 | 14.74 | met |
| f0_uncalibrated (stretch), cal.f0_uncal_mhz (MHz) | reported | 15.61 | 12.77 | 14.60 | 18.32 | |
| cal_code, cal.code | 1 to 62 | 26 | 54 | 37 | 13 | met |
| cal_cycles, cal.cycles | at most 100 | 52 | 52 | 52 | 52 | met |
| q_calibrated, cal.q | 2.4 to 3.6 | 2.98 | 2.77 | 2.67 | 3.27 | met |
| gain_at_f0, cal.gain_db (dB) | -1.5 to 1.5 | -0.00 | -0.60 | -0.89 | 0.77 | met |
| hd3, tone.hd3_dbc (dBc) | at most -35 | -89.8 | -75.0 | -98.5 | -79.0 | met |
| power_typical, cal.power_mw (mW) | at most 1.2 | 1.048 | | | | met |
| model_f0, model.f0_error_pct (%) | -2 to 2 | -0.82 | -0.68 | -0.61 | -1.00 | met |
| gm_gain, gm.gain_db, codes 0 and 63 at the common mode and 25 mV below (dB) | at least 48 | 51.7 | 47.4 | 52.1 | 52.7 | not met at ss_hot |
| feedback_phase_margin, gm.feedback_pm_deg (deg) | at least 45 | 57.5 | 59.3 | 57.1 | 56.6 | met |
| dac_span, dac.span | at least 2.8 | 3.74 | 3.72 | 3.73 | 3.76 | met |
| cmfb_phase_margin, cmfb.pm_deg (deg) | at least 45 | 58.7 | 59.4 | 60.7 | 57.0 | met |
| startup_common_mode, startup.cm_error_mv (mV) | at most 25 | 24.99 | 10.0 | 17.4 | 22.1 | met |

| row | limit | result | status |
|---|---|---|---|
| f0_mismatch, cal.f0_mhz over 8 fixed-seed samples at tt (MHz) | 14.25 to 15.75 | 14.40 to 15.08, codes 23 to 29, 8 of 8 inside | met |
| comparator_offset, comp.offset_mv sigma over 30 samples at tt (mV) | at most 2 | 1.16 | met |
| logic_bench, logic.failures (RTL in Icarus, 41536 checks) | 0 | 0 | met |
| logic_reset, logic.reset_unknowns (RTL in Icarus) | 0 | 0 | met |
| flow_setup_slack, flow.setup_slack_ns, worst of slow and fast (ns) | at least 0 | 6.50 (slow) | met |
| flow_hold_slack, flow.hold_slack_ns, worst of slow and fast (ns) | at least 0 | 0.196 (fast) | met |
| flow_routing, flow.route_violations | 0 | 0 | met |

The slice's gain at code 63 at ss_hot is 49.2 dB with the outputs at the common mode and 47.4 dB
with them 25 mV below it, where the NMOS cascode is driven into triode (doc/design_notes.rst, Gain
at the trough of the signal at ss_hot). The routed cal_logic has 218 cells and 3079 um2 of cell
area. The faults cal_logic_cmp_sense (logic_bench) and model_output_current_doubled (model_f0) are
caught in the same run, and pair_a_well_to_vdd is caught by LVS of firgmcal_core.

### CI time and CPU time of the benches

The whole of `.ci/run` took 47.0 minutes of wall time on 8 cores (2822 s): the spec group of
firgmcal 2515 s, its faults 273 s, with firgmcal_core run beside them. That misses the 30 minutes
that CI aims at. The same benches took 28.9 minutes in the CI run of acd5ab3, whose cal and tone
transients ran at reltol 1e-3 with trapezoidal integration, but at those settings a calibration
now and then stopped on the step control and was voided (doc/design_notes.rst, Timestep stops in
the StrongARM's regeneration).

The run minutes below are the spans of each run folder (first file to last), which on one thread
count the operating points that ngspice's own analysis time leaves out; both are from
benches/cpu_times.py on the same run, with eight runs sharing the cores most of the time.

| bench | runs | run minutes | ngspice analysis minutes |
|---|---|---|---|
| cal | 12 | 174.2 | 171.3 |
| tone | 4 | 63.7 | 63.3 |
| startup | 4 | 31.9 | 31.6 |
| cmfb | 4 | 14.9 | 6.7 |
| comp | 30 | 14.2 | 0.4 |
| model | 4 | 9.2 | 6.3 |
| gm | 4 | 2.1 | 0.5 |
| flow | 1 | 1.2 | |
| dac | 4 | 0.8 | 0.7 |
| logic | 1 | 0.0 | |
| total | | 312.0 | 280.8 |

tone took 15.5 to 16.3 run minutes a corner with the cores shared, over the 10 minutes a tone
corner of the design review (R10). The cal and tone transients run at
the configuration's gear and reltol 1e-4 with a 0.5 ns largest step, and the start-up transient at
reltol 1e-3 and 0.5 ns. A cal or tone transient that ngspice stops with "timestep too small" runs
once more with a 0.25 ns step, and the bench prints transient_fallbacks (0 in all 16 runs of this
one). signoff voids such a run, since ngspice printed an error in it.

## Drawn core

layout/core.tcl draws the core from the kit's device generators. The slices stand in one row in one
orientation (the output load, Gm1, Gm2, Gm3a to Gm3c, then Gm4a to Gm4c each followed by one of the
replica's slices), between two edges of shorted dummy devices that LVS drops. Each slice holds its
CMFB, its two input pairs as common-centroid quads in wells tied to their common sources, and bias and
supply lines that run through to the next slice. The node buses run below the row, and below them
stand the integrating capacitors (the replica's between node 2's), the three sampling networks and
the replica's switches. The drawn area is 0.103 mm2 (core.area_um2 = 103072 in the CI run of ff9a017).

Figures from signoff/firgmcal_core.toml in the CI run of ff9a017, on the extracted core. Bias, DAC
and divider are schematics in its response deck.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS against build/lvs/core.spice | match |
| LU.b, the project's own script (`make rules`, run by `make test`) | no violation, 188 N+ areas in p-well and 12 ties |
| wide-line spacing, the project's own script (`make rules`) | no violation on Metal1 to Metal5 (no TopMetal2 drawn) |
| extraction | 6461 fF of wiring capacitance (core.wiring_fF) |
| fault pair_a_well_to_vdd | caught by LVS |

core_gain_at_f0 (response deck, code 32, extracted core with schematic bias, DAC and divider) read
-0.16, -0.25, -0.79 and 0.26 dB at tt, ss_hot, ss_cold and ff_cold, inside -1.5 to 1.5 dB. A row of
an analog configuration holds only on extracted netlists, and bias, DAC and divider have no layout,
so the row stays in signoff/pending until they are drawn.

## State of the design

Every block of the specification is built: the circuit on transistors with its core drawn and
simulated from its extraction, the Verilog-A model with its agreement row, the sequencer's
self-checking bench, reset test and OpenROAD flow, and the four faults. doc/datasheet.rst is the
reference manual. The comparison is made in the charge domain on a StrongARM, the replica's output
chopper lags its input chopper through two kit delay cells, the comparator is powered down after
done, and k is 0.2175 (doc/design_notes.rst, k terms). In the CI run above the circuit calibrates to
14.72 to 15.24 MHz at the four corners and 14.40 to 15.08 MHz over eight mismatch samples at tt.

Run outside CI and recorded in doc/design_notes.rst: `make cal-mismatch-corners` at acd5ab3
(twelve samples calibrated at each of ss_hot, ss_cold and ff_cold, extracted core; 14.48 to
15.70 MHz at ss_hot, 15.05 to 15.93 MHz at ss_cold and 14.39 to 15.52 MHz at ff_cold, where two
samples were voided by timestep stops, at the transient settings of that commit),
`make crossings` at commit 8b76d39 (ff at 1.14 V and 85 C, ss with the passives' bcs corner, ff
with their wcs corner, each block's shortest bench and cal on the extracted core with the other
blocks schematic; every row met, f0 14.75 to 15.06 MHz), `make cal-mismatch` at 8b76d39
(extracted core, 30 samples at tt, all inside 14.25 to 15.75 MHz: 14.41 to 15.72 MHz, standard
deviation 0.30 MHz; samples 10 and 19 stopped there at a bench check and at a timestep stop, and
were run again by hand after the benches were mended, as the notes say), `make records-model` at
f0b2b06 (doc/records/) and `make noise` at 04dee03. The crossings, the thirty mismatch samples,
the records and the noise estimate were run before the comparator's resets were lengthened
(53f3bad), and the crossings and the thirty samples also before the schematic slice's input
devices were split into the halves that the core draws (f0b2b06). They were not run again.

Known misses, each in signoff/pending:

- Under fixed-seed mismatch the calibration fails at the slow corners. In `make
  cal-mismatch-corners` sample 12 calibrates to 15.93 MHz at ss_cold, above 15.75 MHz, and
  ends on the end stop (code 63) at ss_hot. Three changes were tried (doc/design_notes.rst,
  Calibration under mismatch at the corners), and the lengthened comparator resets were kept.
- gm_gain is not met at ss_hot: 47.4 dB at code 63 with the outputs 25 mV below the common mode
  (slice schematic, CI run above). The fault booster_mirror_short, which gm_gain judges, therefore
  cannot be judged.
- core_gain_at_f0 stays open until bias, DAC and divider are drawn.

CI took 47.0 minutes against the 30 that it aims at, and its 312 run minutes exceed the 180 that
would let it finish within 120 minutes on a 2-core machine (CI time, above). No row judges this miss.
Figures with little or no margin: startup_common_mode is met with 0.01 mV to spare at tt (24.99 mV against 25, extracted core, CI run above); the comparator's trip
on an 8 mV/ns ramp lies 0.68 to 0.83% short of Vref since its resets were lengthened, over the
plan's 0.5% (comp at each corner, `signoff sim` at 53f3bad); the precharge start error exceeded
10 mV in 2 of the 30 mismatch samples of `make cal-mismatch` (11.9 and 11.0 mV, extracted core).
doc/design_notes.rst records each failure met and its cause, and doc/design_review.rst the review
of the plan.

## Ports

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | signal about a 0.32 V common mode, 100 mVpp differential nominal |
| outp, outn | output | bandpass output, at most 10 fF per side beyond the on-chip load |
| vrefp, vrefn | input | bench reference, 0.52 V and 0.12 V, which also feeds the 10 kohm ladder (40 uA) |
| iref | input | 10 uA pushed into the DAC's reference diode |
| clk | input | 40 MHz, through a kit buffer |
| rst_n | input | active-low reset, held low across at least one rising clock edge and released 0.5 us after vdd has settled (the cal, tone and startup benches release it so). The code is held after done and does not track temperature or supply. At a held code f0 falls by about 12% from 0 to 85 C, so pulse rst_n to calibrate again after either has moved |
| done, range_err, code[5:0] | output | calibration status and code |
| clk_l, rst_l, cmp_l and the *_l sequencer nets | internal | the logic boundary, where cal_logic connects through XSPICE bridges |

## Use

A fresh machine of the kind this project runs on needs two commands:

| purpose | command |
|---|---|
| main job: calibration and the 15 MHz tone at tt, with their figures | `make main` |
| tests | `make test` |

Other targets:

| target | does |
|---|---|
| `make signoff` | every bench of signoff/firgmcal.toml at every corner |
| `make model` | compiles the Verilog-A slice (va/gm_slice.va) with OpenVAF; part of `make all` |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus, logs in build/logic |
| `make flow` | cal_logic through the OpenROAD flow into build/flow, timed alone at the slow and fast corners |
| `make records-model` | the model's code sweep at four corners, long spectra and calibration spread, into doc/records/ |
| `make noise` | the output noise estimate from .noise at the typical calibrated code |
| `make plots` | the datasheet's curves from a whole run folder (RUN=build/signoff/firgmcal) and doc/records/ |
| `make plot` | doc/core_layout.png from the drawn core |
| `make cal-mismatch`, `make cal-mismatch-corners`, `make comp-mismatch`, `make crossings` | longer sweeps, recorded in doc/design_notes.rst |

`make main` builds the netlists, the co-simulation library and the model, then runs the calibration bench and
the tone bench at the typical corner through signoff and prints their figures. `make test` builds the
same and runs the pytest suite in tests/. `.ci/run` is what CI runs.

`make all` also draws the core into build/layout/core.gds (about 5 s) and assembles the schematic that
LVS compares with it, build/lvs/core.spice. signoff/firgmcal_core.toml judges the drawn core (DRC, LVS,
extraction and the response bench on the extracted netlist), and `make plot` renders
doc/core_layout.png from the GDS.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | every simulation, with the XSPICE d_cosim model for the sequencer |
| Verilator | compiles rtl/ into the d_cosim library through ngspice's vlnggen script |
| Icarus Verilog | the sequencer's self-checking testbench and reset test (benches/logic.py) |
| OpenVAF | compiles the Verilog-A slice model for ngspice |
| OpenROAD-flow-scripts, OpenROAD and Yosys | take cal_logic through the kit's platform ihp-sg13g2 (flow/run.py; the flow is found at $FLOW_HOME, /opt/orfs/flow when unset) |
| xschem | netlists the leaf cells in xschem/ |
| Magic and netgen | draw the core from the kit's device generators (layout/core.tcl); signoff runs them again for LVS and extraction |
| KLayout | adds EXTBlock to the rppd bodies of the written GDS, plots the core, and runs the kit's DRC deck inside signoff |
| Python 3 with NumPy, pytest and Matplotlib | the command benches, the measurement code and the datasheet's plots |
| KLayout Python module | the project's own layout rule scripts in layout/rules |
| IHP SG13G2 PDK | device models, rppd, cap_cmim and the sg13g2 standard cells, in $PDK_ROOT/ihp-sg13g2 |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: gm_slice, cmfb, bias, dac (generated by dac.py beside it), comparator, divider, tgate, load (the output load), plate_reset, idle_plate |
| spice/ | levels above the leaves: sampler, filter, replica, core, firgmcal and the sequencer's XSPICE wrapper |
| layout/ | the core's Magic Tcl script, the EXTBlock patch of its GDS and the plot script |
| rtl/ | cal_logic, the SAR sequencer, and its one-vector wrapper for d_cosim |
| tb/ | the sequencer's self-checking testbench and its Icarus reset test |
| flow/ | the OpenROAD flow configuration of cal_logic, its SDC, and the script that runs it and times each corner |
| va/ | the Verilog-A model of one slice |
| benches/ | signoff benches (decks and command benches), the measurement code and the CPU-time report |
| layout/rules/ | the project's own measure of LU.b and the wide-line spacing rules (`make rules` on build/layout/core.gds) |
| tests/ | pytest tests of the measurement code, the bench runner, the model's fits and Verilog-A slice, the logic bench's and the flow's report reading, the layout rule scripts and the sequencer in ngspice, and the planted faults |
| signoff/ | the signoff configurations (the whole circuit and the drawn core), the locked limits and the pending list |
| crossings/ | the configuration of the crossings of the ranges, run once outside CI by `make crossings` |
| mismatch/ | the configuration of twelve mismatch samples calibrated at each of ss_hot, ss_cold and ff_cold, run outside CI by `make cal-mismatch-corners` |
| records/ | the configurations of the model's records and of the noise estimate, run by `make records-model` and `make noise` |
| doc/ | datasheet, design review, design notes, the datasheet's plots and their script, and the model's records in doc/records/ |
