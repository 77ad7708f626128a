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
     - active-low reset, held low across at least one rising clock edge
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
     - code held, replica precharged, comparator powered down

RESULTS_PLACEHOLDER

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

LOGIC_PLACEHOLDER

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

LAYOUT_PLACEHOLDER

Known limitations
-----------------

LIMITS_PLACEHOLDER
