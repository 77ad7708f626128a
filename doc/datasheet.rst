firgmcal datasheet
==================

firgmcal is a fully differential second-order Gm-C bandpass channel filter centred on 15 MHz, for
the FSK data receiver of an implanted neuromuscular stimulator. It is built on IHP SG13G2 with
sg13_lv devices from a 1.2 V supply. After reset it measures the Gm/C ratio of a replica
integrator against two periods of the 40 MHz clock, sets one 6-bit code that every transconductor
shares, raises done and holds the code. It needs no production trim.

Design
------

The filter is a two-integrator bandpass biquad of four transconductors, each loading a grounded
cap_cmim through a short rppd lead resistor.

.. math::

   H(s) = \frac{(G_{m1}/C_1)\, s}{s^2 + (G_{m2}/C_1)\, s + G_{m3} G_{m4} / (C_1 C_2)}

   \omega_0 = \sqrt{\frac{G_{m3} G_{m4}}{C_1 C_2}}, \qquad
   Q = \frac{G_{m3}}{G_{m2}} \sqrt{\frac{C_1}{C_2}}, \qquad
   H(j\omega_0) = \frac{G_{m1}}{G_{m2}}

Every transconductor is made of identical slices: Gm1 and Gm2 are one slice each, Gm3 and Gm4
three slices each. Q = 3 and 0 dB at f0 therefore follow from slice counts at every corner and
code. C1 is 1.0 pF per side (25.8 um square) and C2 is larger (28.74 um square) by the parasitic
difference between the two nodes, so that both node totals are equal on the extracted core. The
lead resistor (about 200 ohm) cancels the phase lag of the slices' folding-node pole at f0.

A slice is a linearized PMOS double differential pair: two cross-coupled pairs with tails in a
4:1 ratio, the large-tail pair made wider so that the third-order terms of the two pairs cancel
over the signal range, and a folded-cascode NMOS output. Each pair sits in its own n-well tied to
its common source, and its four devices form a common-centroid quad. Each slice has its own
continuous-time CMFB, which holds its outputs at the next input's common mode (0.32 V).

A 6-bit segmented current DAC (thermometer on bits 5 to 3, binary on bits 2 to 0, with a fixed
base of 22 LSB) feeds the bias block, which mirrors it into every tail, folded source, cascode and
CMFB tail. Gm grows about as the square root of the DAC current.

Calibration
~~~~~~~~~~~

The replica is a copy of Gm4 and its node. At each bit of a successive-approximation search it is
precharged, then integrates a fraction k = 0.2175 of the bench reference for two clock periods,
with its input and output swapped at mid-window to cancel its own offset. Its differential step
is compared with the reference Vref = vrefp - vrefn = 0.4 V in the charge domain: each replica
output drives a sampling capacitor of two MIM units whose top plate is a StrongARM input, and a
reference capacitor of one unit whose bottom plate crosses from vrefp to vrefn at release, so
that the comparator trips when the step equals Vref whatever the common mode. At the right code
the step equals Vref after 2/fclk, which sets Gm/C = 1/(k T) = 2 pi 15 MHz. The SAR logic
(cal_logic, SystemVerilog) keeps a bit when the step is below Vref.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - inp, inn
     - input
     - differential signal about a 0.32 V common mode, 100 mVpp nominal
   * - outp, outn
     - output
     - bandpass output; at most 10 fF per side beyond the on-chip load
   * - vrefp, vrefn
     - input
     - reference, 0.52 V and 0.12 V; also feeds the 10 kohm reference ladder (40 uA)
   * - iref
     - input
     - 10 uA pushed into the DAC's reference diode
   * - clk
     - input
     - 40 MHz clock
   * - rst_n
     - input
     - active-low reset, held low across at least one rising clock edge. The code is held after
       done and does not track temperature or supply. At a held code f0 falls by about 12% from
       0 to 85 C, so pulse rst_n to calibrate again after either has moved.
   * - done
     - output
     - high when the calibration has finished and the code is held
   * - range_err
     - output
     - high with done when the code found is 0 or 63
   * - code[5:0]
     - output
     - calibration code shared by every transconductor and the replica

Reset and calibration timing
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - event
     - timing
   * - rst_n released after vdd has settled
     - 0.5 us (the delay that every whole-circuit bench uses)
   * - code during reset
     - 32, with done low and the replica precharged
   * - one SAR bit
     - 8 clock cycles (200 ns at 40 MHz)
   * - done rises
     - 52 clock cycles after the reset release (1.3 us at 40 MHz)
   * - after done
     - code held, replica precharged, comparator powered down. The code does not track
       temperature or supply, and at a held code f0 falls by about 12% from 0 to 85 C, so rst_n
       is pulsed to calibrate again after either has moved.

Results
-------

Figures from the CI run of commit ff9a017 (``.ci/run`` on a clean clone, 2026-12-25). The view
says what was simulated: "extracted" is the drawn core from its extraction with bias, DAC,
divider, comparator and kit cells as schematics; "schematic" is the block's schematic alone;
"model" is the Verilog-A filter against the extracted transistor filter; "RTL" and "routed" are the
sequencer in Icarus and after the OpenROAD flow. Corners: tt (1.2 V, 27 C), ss_hot, ss_cold and
ff_cold as in signoff/firgmcal.limits.toml. f0, Q and the gain at f0 are those of a second-order
bandpass fitted to the points of the .ac response above half its peak.

.. list-table::
   :header-rows: 1
   :widths: 31 14 11 11 11 11 11

   * - figure
     - limit
     - view
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - f0 after calibration (MHz)
     - 14.25 to 15.75
     - extracted
     - 14.72
     - 14.99
     - 15.24
     - 14.74
   * - f0 before calibration, code 32 (MHz)
     - reported
     - extracted
     - 15.61
     - 12.77
     - 14.60
     - 18.32
   * - calibrated code
     - 1 to 62
     - extracted
     - 26
     - 54
     - 37
     - 13
   * - cycles from reset release to done
     - at most 100
     - extracted
     - 52
     - 52
     - 52
     - 52
   * - Q
     - 2.4 to 3.6
     - extracted
     - 2.98
     - 2.77
     - 2.67
     - 3.27
   * - gain at f0, AC (dB)
     - -1.5 to 1.5
     - extracted
     - -0.00
     - -0.60
     - -0.89
     - 0.77
   * - gain at f0, 15 MHz tone (dB)
     - -1.5 to 1.5
     - extracted
     - -0.06
     - -0.61
     - -0.93
     - 0.71
   * - HD3, 100 mVpp at 15 MHz (dBc)
     - at most -35
     - extracted
     - -89.8
     - -75.0
     - -98.5
     - -79.0
   * - supply power at the calibrated code (mW)
     - at most 1.2 at tt
     - extracted
     - 1.048
     - 1.463
     - 1.128
     - 0.872
   * - gain at f0 at code 32 (dB)
     - -1.5 to 1.5
     - extracted
     - -0.16
     - -0.25
     - -0.79
     - 0.26
   * - model f0 against transistors, code 32 (%)
     - -2 to 2
     - model
     - -0.82
     - -0.68
     - -0.61
     - -1.00
   * - slice intrinsic gain, worst of codes 0 and 63, outputs at the common mode and 25 mV below (dB)
     - at least 48
     - schematic
     - 51.7
     - 47.4
     - 52.1
     - 52.7
   * - DAC span, code 63 over code 0
     - at least 2.8
     - schematic
     - 3.74
     - 3.72
     - 3.73
     - 3.76
   * - CMFB phase margin, worst loop and code (deg)
     - at least 45
     - extracted
     - 58.7
     - 59.4
     - 60.7
     - 57.0
   * - phase margin of the gain boosters and the bias cell's cascode loop, worst loop and code (deg)
     - at least 45
     - schematic
     - 57.5
     - 59.3
     - 57.1
     - 56.6
   * - common-mode error at start-up (mV)
     - at most 25
     - extracted
     - 24.99
     - 10.0
     - 17.4
     - 22.1

.. list-table::
   :header-rows: 1
   :widths: 45 20 12 23

   * - figure
     - limit
     - view
     - result
   * - f0 after calibration, 8 fixed-seed mismatch samples at tt (MHz)
     - 14.25 to 15.75
     - extracted
     - 14.40 to 15.08 (codes 23 to 29)
   * - comparator offset sigma, 30 samples at tt (mV)
     - at most 2
     - schematic
     - 1.16
   * - failed checks of the sequencer's testbench
     - 0
     - RTL
     - 0 of 41536
   * - unknown outputs after reset
     - 0
     - RTL
     - 0
   * - worst setup slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - routed
     - 6.50
   * - worst hold slack, slow and fast corners, 5% derate (ns)
     - at least 0
     - routed
     - 0.196
   * - detailed-routing violations
     - 0
     - routed
     - 0

Power is 1.048 mW at tt at the calibrated code, drawn from vdd by the whole circuit with the
comparator powered down after done. The drawn core covers 0.103 mm2 (103072 um2), and the routed
sequencer 218 cells with 3079 um2 of cell area. The stretch goal of f0 within 2% (14.7 to 15.3 MHz)
is met at the four corners, at tt by 0.02 MHz. Three of the four planted faults (the sequencer's
decision sense inverted, the model's output current doubled and pair A's well tied to vdd in the
layout) are caught in the same run. The fourth, a shorted booster mirror in the slice, is judged by
gm_gain, which fails at ss_hot without it, so it is listed as pending.

.. image:: ac_response.png

Frequency response at the calibrated code of each corner (extracted core, cal bench, CI run of
acd5ab3).

.. image:: calibration.png

Calibration at tt (extracted core, cal bench, CI run of ff9a017): the replica's differential output
in each bit's window, and the code with done.

Calibration logic
-----------------

cal_logic is a synthesisable SystemVerilog SAR sequencer. In the whole-circuit benches it runs in
ngspice through d_cosim (Verilator), behind kit buffers at the logic boundary.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - port
     - direction
     - width
     - description
   * - clk
     - input
     - 1
     - 40 MHz clock
   * - rst_n
     - input
     - 1
     - active-low reset, asynchronous in the RTL, held across at least one rising edge
   * - cmp
     - input
     - 1
     - comparator decision, high when the replica's step exceeds Vref, which clears the bit under
       test; sampled one cycle after the strobe rises
   * - pre
     - output
     - 1
     - replica precharge, low during the two-cycle integration
   * - sample
     - output
     - 1
     - sampling network, released two cycles before pre falls
   * - chop
     - output
     - 1
     - chopper, rises one cycle after pre falls
   * - strobe
     - output
     - 1
     - comparator strobe, two cycles after pre falls, high for one cycle
   * - therm
     - output
     - 7
     - DAC thermometer segments from code[5:3]
   * - bin
     - output
     - 3
     - DAC binary bits, code[2:0]
   * - done, range_err, code
     - output
     - 1, 1, 6
     - as at the top level

After reset the code is 32 (therm 0001111, bin 000), pre and sample are high and chop, strobe,
done and range_err are low. The search idles for 5 cycles after the release, then spends 8 cycles
on each bit: sample falls at the bit's second rising edge, pre at the fourth, chop rises at the
fifth and strobe at the sixth, pre and sample rise again half a cycle later, and the decision is
taken at the seventh. The strobes rise at edges 11, 19, 27, 35, 43 and 51 after the release, and
done rises at edge 52.

The sequencer's self-checking testbench (tb/, ``make logic``) runs the RTL in Icarus around a
behavioural loop whose replica step grows as the square root of the DAC current (22 + code) and
whose comparator has an offset. It checks every target code from 0 to 63, targets between codes,
offsets of half a step either side, both end stops with range_err, a reset in mid-search, the code
and done held for 1000 cycles, and the 52 cycles of every search. A separate reset test fails on
any unknown output after reset. In the CI run of ff9a017 the testbench reported no failure in
41536 checks and the reset test no unknown output. The OpenROAD flow of the kit's platform
(flow/, ``make flow``) routes the sequencer with no violation and leaves 6.50 ns of setup slack at
the slow corner and 0.196 ns of hold slack at the fast corner with a 5% derate at 40 MHz.

Model
-----

A Verilog-A slice (va/gm_slice.va, compiled by OpenVAF) stands for one slice with its CMFB. Its
differential input passes one pole, which gives the slice's excess phase, and its outputs carry
gm v - g3 v^3 (half into each side), with ro between the outputs, cin and cout to ground and an
ideal common-mode hold in place of the CMFB. The model bench sets every slice parameter in each
run from the schematic slice at the run's own corner (gm and its phase from Y21 at 15 MHz at nine
codes, fitted against code, g3 from a dc sweep over +-0.15 V, ro at 1 MHz, cin and cout at
15 MHz), builds the filter from spice/filter.spice with the same slice counts, and takes from the
extracted core only the node capacitance that no slice carries (wiring, idle sampling networks,
the rest of the load). The model's f0 at code 32 is compared with the transistor filter's.

.. list-table::
   :header-rows: 1

   * - corner
     - f0 model (MHz)
     - f0 transistors (MHz)
     - model_f0 (%)
     - Q model
     - Q transistors
   * - tt
     - 15.48
     - 15.61
     - -0.82
     - 2.72
     - 2.93
   * - ss_hot
     - 12.69
     - 12.77
     - -0.68
     - 2.69
     - 2.89
   * - ss_cold
     - 14.51
     - 14.60
     - -0.61
     - 2.55
     - 2.70
   * - ff_cold
     - 18.14
     - 18.32
     - -1.00
     - 2.83
     - 3.10

Model bench of the CI run of ff9a017, at code 32.

The curves below come from the model (``make records-model`` at commit f0b2b06, doc/records/).
The model's f0 lies 0.6 to 1.0% below the transistors', its Q 6 to 9% below, and its HD3 is
pessimistic against the transistors at 100 mVpp (-83.5 dBc against -91.4 dBc of the tone
bench at tt), because g3 is a least-squares cubic over +-0.15 V.

.. image:: tuning.png

f0 and Q of the model filter against code at the four corners; the band is 15 MHz within 5%.

.. image:: linearity.png

HD3 of the model filter at tt (code 29) against the differential input amplitude at 15 MHz,
from 128 periods after 2 us of settling; the line is the -35 dBc limit.

Over 200 draws of slice and comparator mismatch in each of two mismatch samples (slice gm sigma
0.71 and 1.01% from the records' own 24-slice deck, comparator offset sigma 1.29 mV), the model
calibrated to f0 with a standard deviation of 0.12 and 0.15 MHz, no draw outside 14.25 to
15.75 MHz. That is about half the spread of the transistor runs (0.30 MHz over 30 samples of
``make cal-mismatch`` at commit 8b76d39, extracted core), because the model leaves out the
systematic terms of the calibration.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the output
noise of this clocked circuit is only an estimate. It comes from a .noise analysis of the whole
circuit at the typical calibrated code (27), with the code held by sources in place of the logic,
on the extracted core with bias, DAC, divider and comparator as schematics (``make noise``, the
noise bench of records/firgmcal_records.toml, run at commit 04dee03, tt). The kit's rppd resistors
were checked to make thermal noise in .noise (345 ohm gave 2.39 nV/rtHz, the value of 4kTR).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure (tt, code 27, f0 14.875 MHz)
     - value
   * - differential output noise density at f0
     - 295 nV/rtHz
   * - input-referred noise density at f0
     - 296 nV/rtHz
   * - integrated differential output noise, 1 to 100 MHz
     - 830 uV rms
   * - ratio of a 100 mVpp tone at f0 to that noise
     - 32.6 dB

Layout
------

.. image:: core_layout.png
   :width: 100%

The drawn core (layout/core.tcl, Magic Tcl from the kit's device generators) holds the eight
filter slices, the output load and the replica's three slices in one row, each slice with its
CMFB and its two input pairs as common-centroid quads in wells tied to their common sources. The
replica's slices are interleaved with Gm4's three. The node buses run below the row, and below
them stand the integrating capacitors (the replica's between node 2's), the three sampling
networks and the replica's switches. Bias, DAC, divider, comparator and the logic are not drawn.

In the CI run of ff9a017 the drawn core has no violation of the kit's KLayout DRC deck, matches
its schematic in LVS, and carries 6461 fF of extracted wiring capacitance. The project's own
scripts find no violation of the kit's latch-up rule LU.b or of the spacing beside wide lines.
The plot is made by ``make plot``.

Known limitations
-----------------

- Under fixed-seed mismatch the calibration fails at the slow corners. In ``make
  cal-mismatch-corners`` at acd5ab3 (twelve samples at each of ss_hot, ss_cold and ff_cold,
  extracted core) sample 12 calibrates to 15.93 MHz at ss_cold, above the 15.75 MHz limit, and
  ends on the end stop (code 63) at ss_hot, so its code is outside 1 to 62. The
  other samples calibrate to 14.48 to 15.70 MHz at ss_hot and 15.05 to 15.59 MHz at ss_cold, and
  ten samples at ff_cold to 14.39 to 15.52 MHz (two were voided by timestep stops of the
  simulator).
- The slice's intrinsic gain at code 63 at ss_hot is 47.4 dB with the outputs 25 mV below the
  common mode, under the 48 dB limit, and 49.2 dB at the common mode.
- The gain at f0 of the drawn core at code 32 (core_gain_at_f0, -0.79 to 0.26 dB) is simulated
  with bias, DAC and divider as schematics. A row of an analog configuration holds only on
  extracted netlists, so the row stays open in signoff/pending until those blocks are drawn.
- Bias, DAC, divider, comparator and the sequencer are not drawn. The routed sequencer was not
  checked by DRC, LVS or a gate-level simulation.
- The comparator's trip on an 8 mV/ns ramp lies 0.68 to 0.83% short of Vref at the four corners
  (comp, ``signoff sim`` at 53f3bad), against 0.26 to 0.38% when k was set. The calibrated f0 at
  tt and ss_hot lies 1.0 and 0.6% lower than with the shorter resets (CI runs of b663a2f and
  ff9a017).
- The precharge start point exceeded 10 mV of error in 2 of 30 mismatch samples (11.9 and
  11.0 mV); the sampling network measures the step from the actual start, so f0 stayed inside.
- The common-mode error at start-up is 24.99 mV at tt against 25 mV.
- The model's Q lies 6 to 9% below the transistors' and its HD3 is pessimistic. Its f0 lies 0.6 to
  1.0% low.
- Noise is an estimate from .noise with the code held, not a periodic noise analysis.
- The crossings of the ranges (1.14 V, 0 and 85 C, passives against transistors) and the thirty
  mismatch samples at tt were run at commit 8b76d39, before the schematic slice's input devices
  were split into the halves that the core draws and before the comparator's resets were
  lengthened. They were not run again.
- The CI run takes 47.0 minutes (CI run of ff9a017) against the 30 minutes that CI aims at,
  because the cal and tone transients run at reltol 1e-4 to avoid the simulator's timestep stops.
