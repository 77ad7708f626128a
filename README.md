# firgmcal

firgmcal is a self-calibrating second-order Gm-C bandpass channel filter centred on 15 MHz, for the FSK
data receiver of an implanted neuromuscular stimulator. It is built on IHP SG13G2 with sg13_lv devices.
After reset it measures the Gm/C ratio of a replica integrator against two periods of the 40 MHz
clock, sets one 6-bit DAC code that every transconductor shares, raises done and holds the code.
No production trim is needed.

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

## Ports

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | signal about a 0.32 V common mode, 100 mVpp differential nominal |
| outp, outn | output | bandpass output, at most 10 fF per side beyond the on-chip load |
| vrefp, vrefn | input | bench reference, 0.52 V and 0.12 V, which also feeds the 10 kohm ladder (40 uA) |
| iref | input | 10 uA pushed into the DAC's reference diode |
| clk | input | 40 MHz, through a kit buffer |
| rst_n | input | active-low reset, held low across at least one rising clock edge |
| done, range_err, code[5:0] | output | calibration status and code |
| clk_l, rst_l, cmp_l and the *_l sequencer nets | internal | the logic boundary, where cal_logic connects through XSPICE bridges |

## Results

The table is filled from `signoff run signoff/firgmcal.toml` (build/signoff/firgmcal/report.json).
Every figure comes from the schematic, with junction areas and the estimated wire loads of
spice/wire_loads.spice. No layout exists yet, so no figure is from an extracted netlist, and no figure
comes from a model.

RESULTS_TABLE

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

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending |
| ngspice 45 | every simulation, with the XSPICE d_cosim model for the sequencer |
| Verilator | compiles rtl/ into the d_cosim library through ngspice's vlnggen script |
| xschem | netlists the leaf cells in xschem/ |
| Python 3 with NumPy and pytest | the command benches and the measurement code |
| IHP SG13G2 PDK | device models, rppd, cap_cmim and the sg13g2 standard cells, in $PDK_ROOT/ihp-sg13g2 |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: gm_slice, cmfb, bias, dac, comparator, divider, tgate |
| spice/ | levels above the leaves: filter, replica, core, firgmcal, the wire loads and the sequencer's XSPICE wrapper |
| rtl/ | cal_logic, the SAR sequencer, and its one-vector wrapper for d_cosim |
| benches/ | signoff benches (decks and command benches), the measurement code and the CPU-time report |
| tests/ | pytest tests of the measurement code and of the sequencer in ngspice |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
