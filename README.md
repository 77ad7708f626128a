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

Figures from one whole run of `signoff run signoff/firgmcal.toml` in CI on a clean clone
(report build/signoff/firgmcal/report.json). Every figure is from the schematic, with junction areas
and the estimated wire loads of spice/wire_loads.spice. No layout exists yet, so no figure is from an
extracted netlist, and none comes from a model. A row marked pending is listed, with its reason, in
signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| main_typical, tone.gain_db (dB) | -1.5 to 1.5 | 0.97 | | | | met |
| main_corners, tone.gain_db (dB) | -1.5 to 1.5 | 0.97 | -3.50 | -0.20 | 0.61 | pending |
| f0_calibrated, cal.f0_mhz (MHz) | 14.25 to 15.75 | 14.77 | 12.24 | 14.04 | 13.91 | pending |
| f0_uncalibrated, cal.f0_uncal_mhz (MHz) | reported | 17.95 | 14.68 | 16.79 | 21.09 | reported |
| cal_cycles, cal.cycles | at most 100 | 52 | 52 | 52 | 52 | met |
| cal_code, cal.code | 1 to 62 | 14 | 15 | 15 | 1 | met |
| q_calibrated, cal.q | 2.4 to 3.6 | 3.36 | 3.30 | 3.13 | 3.64 | pending |
| gain_at_f0, cal.gain_db (dB) | -1.5 to 1.5 | 1.02 | 0.88 | 0.46 | 1.69 | pending |
| hd3, tone.hd3_dbc (dBc) | at most -35 | -86.4 | -82.2 | -81.2 | -70.8 | met |
| power_typical, cal.power_mw (mW) | at most 1.2 | 0.855 | | | | met |
| gm_gain, gm.gain_db (dB) | at least 48 | 52.9 | 49.6 | 53.0 | 53.8 | met |
| dac_span, dac.span | at least 2.8 | 3.51 | 3.50 | 3.50 | 3.53 | met |
| cmfb_phase_margin, cmfb.pm_deg (deg) | at least 45 | 52.3 | 54.4 | 56.7 | 48.9 | met |
| startup_common_mode, startup.cm_error_mv (mV) | at most 25 | 197 | 386 | 630 | 84 | pending |

| row | limit | result | status |
|---|---|---|---|
| f0_mismatch, cal.f0_mhz over 8 fixed-seed samples at tt (MHz) | 14.25 to 15.75 | 12.26 to 14.88, 5 samples outside | pending |
| comparator_offset, comp.offset_mv sigma over 30 samples at tt (mV) | at most 2 | 1.44 | met |

The comp bench runs at tt only, because its one row is a mismatch row at the typical corner. The
model, logic and flow rows, the layout, the model, the faults and the area are not built yet and are
listed in signoff/pending.

### CPU time of the benches

From the same run, summed from ngspice's analysis time in every run folder by benches/cpu_times.py.

| bench | runs | CPU minutes |
|---|---|---|
| cal | 12 | 66.2 |
| tone | 4 | 47.8 |
| startup | 4 | 16.4 |
| dac | 4 | 0.5 |
| comp | 30 | 0.3 |
| cmfb | 4 | 0.1 |
| gm | 4 | 0.05 |
| total | | 131.3 |

The spec group took 18.5 minutes of wall time on 8 cores, and the build and tests before it take
about a minute. The longest single runs are the tone transients (11 to 13 CPU minutes each). An
earlier whole run of the same circuits took 162 CPU minutes and 23 minutes of wall time, so these
times vary by about a quarter from run to run.

## Drawn core

layout/core.tcl draws the core from the kit's device generators. The slices stand in one row in one
orientation (the output load, Gm1, Gm2, Gm3a to Gm3c, then Gm4a to Gm4c each followed by one of the
replica's slices), between two edges of shorted dummy devices that LVS drops. Each slice holds its
CMFB, its two input pairs as common-centroid quads in wells tied to their common sources, and bias and
supply lines that run through to the next slice. The node buses run below the row, and below them
stand the integrating capacitors (the replica's between node 2's), the three sampling networks and
the replica's switches. The bounding box is 754 um by 135 um (0.102 mm2).

Figures from `signoff run signoff/firgmcal_core.toml --only drc,lvs,pex,faults` and from `signoff sim
signoff/firgmcal_core.toml response --corner CORNER`, on the extracted core and, with --schematic, on
its schematic. Bias, DAC and divider are schematics in both.

| check | result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS against build/lvs/core.spice | fails: the drawn output load is still a whole slice with its CMFB, while the schematic now uses the load leaf (listed in signoff/pending) |
| LU.b, the project's own script (`make rules`) | no violation, 196 N+ areas in p-well and 12 ties, every N+ point within 15 um of a tie |
| wide-line spacing, the project's own script (`make rules`) | no violation on Metal1 to Metal5 (no TopMetal2 drawn) |
| extraction | 6780 fF of wiring capacitance |
| fault pair_a_well_to_vdd | caught by LVS |

| response at code 32 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain_db, extracted (limit -1.5 to 1.5 dB) | 1.39 | 1.29 | 0.84 | 1.79 |
| gain_db, schematic | 0.87 | 0.77 | 0.31 | 1.30 |
| f0_mhz, extracted | 14.37 | 11.82 | 13.57 | 16.89 |
| f0_mhz, schematic | 16.70 | 13.57 | 15.58 | 19.85 |
| q, extracted | 3.56 | 3.53 | 3.36 | 3.75 |

The row misses at ff_cold on the extracted core and is listed in signoff/pending. Most of the rise
against the schematic comes from the wiring of the folding nodes, about 30 fF each, which the lead
resistors sized on the schematic do not cancel. The models configuration does not use the drawn
core yet.

## State of the design

Every block is a first cut on transistors. In the CI run above (schematics) the circuit calibrates
itself at the typical corner within 52 clock cycles to 14.77 MHz and passes the 15 MHz tone at
0.97 dB, so main_typical is met. At the other corners and under mismatch the calibration misses its target, because the comparator's
threshold moves by about 1.8 mV per mV of the replica's common mode at the strobe, which changes from
bit to bit. The divider ratio k (0.2495) was trimmed once at tt, and that trim carries a large part
of this error. doc/design_notes.rst records each failure met and its cause, and doc/design_review.rst
the review of the plan.

## Ports

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | signal about a 0.32 V common mode, 100 mVpp differential nominal |
| outp, outn | output | bandpass output, at most 10 fF per side beyond the on-chip load |
| vrefp, vrefn | input | bench reference, 0.52 V and 0.12 V, which also feeds the 10 kohm ladder (40 uA) |
| iref | input | 10 uA pushed into the DAC's reference diode |
| clk | input | 40 MHz, through a kit buffer |
| rst_n | input | active-low reset, held low across at least one rising clock edge and released 0.5 us after vdd has settled |
| done, range_err, code[5:0] | output | calibration status and code |
| clk_l, rst_l, cmp_l and the *_l sequencer nets | internal | the logic boundary, where cal_logic connects through XSPICE bridges |

## Use

A fresh machine of the kind this project runs on needs two commands:

| purpose | command |
|---|---|
| main job: calibration and the 15 MHz tone at tt, with their figures | `make main` |
| tests | `make test` |

`make main` builds the netlists and the co-simulation library, then runs the calibration bench and
the tone bench at the typical corner through signoff and prints their figures. `make test` builds the
same and runs the pytest suite in tests/. `make signoff` runs every bench at every corner, and
`.ci/run` is what CI runs.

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
| xschem | netlists the leaf cells in xschem/ |
| Magic and netgen | draw the core from the kit's device generators (layout/core.tcl); signoff runs them again for LVS and extraction |
| KLayout | adds EXTBlock to the rppd bodies of the written GDS, plots the core, and runs the kit's DRC deck inside signoff |
| Python 3 with NumPy and pytest | the command benches and the measurement code |
| KLayout Python module | the project's own layout rule scripts in layout/rules |
| IHP SG13G2 PDK | device models, rppd, cap_cmim and the sg13g2 standard cells, in $PDK_ROOT/ihp-sg13g2 |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: gm_slice, cmfb, bias, dac, comparator, divider, tgate, load (the output load) |
| spice/ | levels above the leaves: filter, replica, core, firgmcal, the wire loads and the sequencer's XSPICE wrapper |
| layout/ | the core's Magic Tcl script, the EXTBlock patch of its GDS and the plot script |
| rtl/ | cal_logic, the SAR sequencer, and its one-vector wrapper for d_cosim |
| benches/ | signoff benches (decks and command benches), the measurement code and the CPU-time report |
| layout/rules/ | the project's own measure of LU.b and the wide-line spacing rules (`make rules` on build/layout/core.gds) |
| tests/ | pytest tests of the measurement code, the layout rule scripts and the sequencer in ngspice, and the planted faults |
| signoff/ | the signoff configurations (the whole circuit and the drawn core), the locked limits and the pending list |
| doc/ | design review, design notes |
