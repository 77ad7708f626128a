Design notes
============

Each entry records a design failure met while building firgmcal, its cause and its fix. Figures name
the run that showed them. All runs so far are on schematics (no layout exists yet).

Calibration logic and co-simulation
-----------------------------------

Library built under a hidden name
   The first cosim rule produced ``build/cosim/.so``. vlnggen names its library after the first
   argument ending in ``.v`` and ignores ``.sv``. The rule now links the wrapper as
   ``cal_logic_cosim.v``, passes ``-sv --top-module cal_logic_cosim`` and fails when no library results.

Outputs stuck after a reset inside one session
   The co-simulation smoke deck first looped over target codes in one ngspice session with
   ``alterparam`` and ``reset``, and pre stayed low from the second run on. The d_cosim shim keeps
   its output history in static storage that survives ``reset``, so an output whose new start value
   equals its last value is never sent. Every transient with the sequencer now runs in its own
   ngspice process, and a second d_cosim instance of the same library must be avoided.

Reset takes effect on a clock edge
   Verilator is two-state and sees no rst_n edge at time 0, so the asynchronous reset acts only at the
   first rising clock edge with rst_n low. Every bench holds rst_n low across at least one rising edge
   (release at 100 ns, first edge at 12.5 ns).

File name read as a variable
   ``wrdata $outdir/cosim_smoke_$code_target.txt`` failed with "no such variable", because ngspice read
   ``code_target.txt`` as the variable name. The tables are written without an extension.

Parameter not visible in a control block
   ``meas ... when v(done)={vdd/2}`` failed because a ``.param`` is not visible in ``.control``. The
   smoke deck passes the threshold through ``.csparam``, and the command benches write the number in.

Default bridge delay
   The first calibration decks defined the d_cosim model without ``delay=``, so the logic answered
   after the 1 ns default. The model line now sets 150 ps.

Replica
-------

Precharge fought by the replica CMFB
   In the first calibration transient at tt (``signoff sim signoff/firgmcal.toml cal --corner tt
   --samples 0``) the replica started its first integration at -164 mV instead of -200 mV
   (start_error_mv = 36), and outp sat at 0.34 V instead of 0.32 V while precharged. The three slices'
   CMFB drove its residual common-mode current through the precharge switches, and that current
   flowed mostly into the vcm tap of the divider (about 10 kohm) while the vrefp side is stiff, so it
   became a differential error.

Slices taken off the capacitors during precharge
   The first fix took the slices off the capacitors while pre was high and shorted their outputs to
   each other. A hand rerun of the tt calibration deck on schematics (waveforms of the replica nodes) showed
   two new errors. On release the slices' own drain capacitance, about 0.24 pF a side at the common
   mode, shared its charge with the capacitors at 0.32 V and 0.52 V and moved the start point by
   about 30 mV. Each precharge also dumped about 0.36 pC into the vcm tap, which then took more than
   100 ns to recover through 10 kohm, so the next start point and the comparator's reference (crefn
   hangs on the same tap) were still 7 mV off. The isolation was removed again.

Symmetric, stiffer precharge sources
   The slices stay on the capacitors during precharge. The divider ladder is now 10 kohm (40 uA from
   the bench reference, vcm tap about 2.5 kohm), and the vrefp precharge path goes through a 2.5 kohm
   rppd copy of the vcm tap's resistance, so the CMFB's residual current moves both outputs alike.

CMFB wind-up during precharge
   With the slices on the capacitors during precharge, the calibrated code at tt fell from 30 to 7
   when k was raised by 18%, and f0 went from 17.6 to 13.3 MHz. A hand rerun of the tt calibration
   deck on schematics (every strobe's replica differential, reference and common mode) showed why. The CMFB fought
   the precharge sources and wound up, and after each release it moved the replica's common mode at
   the strobe anywhere between 0.397 and 0.433 V. The comparator's threshold moves by about 1.8 mV
   per mV of that common mode, so at code 8 it read a step of 0.376 V as larger than the 0.401 V
   reference. The slices are taken off the capacitors again during precharge, with their outputs
   shorted. The charge that their drains share with the capacitors on release is about 30 mV of the
   start point, which is the same at every bit and is trimmed into k.

Calibrated f0 at tt
   Every run below is ``signoff sim signoff/firgmcal.toml cal --corner tt --samples 0`` on
   schematics.

   ========================================================  ======  =====  ==========
   state                                                     k       code   f0_mhz
   ========================================================  ======  =====  ==========
   first cells, slices on the caps in precharge              0.2122  8      16.64
   DAC units in weak inversion, replica isolated             0.2122  12     17.20
   corrected DAC, slices on the caps, 40 kohm ladder         0.2122  28     17.31
   10 kohm ladder, symmetric precharge                       0.2122  30     17.64
   same, k raised                                            0.2495  7      13.27
   slices isolated and shorted during precharge              0.2495  14     14.77
   ========================================================  ======  =====  ==========

   The trim of k is large (0.2495 against the 0.2122 that the replica equation gives). Most of it is
   the start-point charge sharing above and the comparator's common-mode sensitivity at a replica
   common mode near 0.43 V at the strobe. Both are systematic at tt but move with the corner, which is
   the main risk to f0_calibrated at the other corners. The replica common mode at the strobe still
   varies by about 30 mV from bit to bit (0.411 to 0.442 V in the last hand run), so individual SAR
   decisions can still be wrong by an LSB or two.

Transconductor slice, CMFB and bias
-----------------------------------

Figures in this section come from the gm and cmfb decks (``signoff sim signoff/firgmcal.toml gm
--corner CORNER``, and the same for cmfb) and, for the bias voltages and mirror currents, from hand
operating-point sweeps of the leaf cells. All are on schematics.

Too little gain from a plain NMOS cascode
   The kit's lv NMOS has an Early voltage of about 1 V at a Vds of 0.15 V, so a plain folded cascode
   was estimated at 38 dB against the 48 dB of gm_gain. Each NMOS cascode is now regulated by a
   five-transistor booster that holds the folding node at vbnc. The gm bench gives 51.0 dB at code 63
   at tt (``signoff sim signoff/firgmcal.toml gm --corner tt``).

Self-cascode reference in strong inversion
   The first self-cascode bottom device (0.5 um by 20 um) ran in strong inversion, so vbnc sat at
   0.77 V and the boosters railed, and the first vbpc diode gave 0.045 V. Both were resized from a
   sweep.

vbnc moving with the code
   A self-cascode vbnc moved from 0.12 to 0.21 V over the codes because its bottom device is in
   moderate inversion, which left 8 mV of sink headroom at code 0. vbnc now comes from an rppd divider
   of the supply (0.148 vdd).

Output common mode off by tens of millivolts
   The output common mode first sat at 0.26 V and then at 0.395 V against 0.32 V. The vbn mirror ran
   at a Vsd of 0.93 V against 0.24 V in the slice (6% more current), and the CMFB diode and the
   steering devices differ in Vds. A PMOS cascode (MPNC), a boosted sink replica and a trimmed diode
   width brought tt within 6 mV, and ss_cold stayed about 20 mV high (next but one entry).

Booster bandwidth sets the Gm phase
   With a 1 uA booster the Gm phase at 15 MHz was -3.9 deg at code 0. A one-unit booster tail brought it
   to -2.2 deg. A 1 um NMOS cascode made it -4.9 deg, so 0.5 um was kept. The remaining lag of about
   2 deg is cancelled by the lead resistors of the integrating capacitors, which were lengthened from
   about 190 to about 350 ohm for it.

Possible zero-current state in the bias cell
   The vbpc current first came from a vbn mirror while the vbn branch was cascoded by vbpc, so both
   could rest at zero current. Found by reading the netlist. The vbpc current now comes from a copy of
   a self-cascode reference.

Bench and simulator traps
   Vectors made after one analysis are not visible in the next plot, so the result vectors are made
   before the first analysis. ``if $var = word`` does not compare strings, so cases are numbered.
   Single-point AC results are scalars. A hand run with PDK set to another kit loaded the wrong device
   models, so hand runs export PDK=ihp-sg13g2 as the Makefile does.

Output common mode 20 mV high at ss_cold
   The gm bench read an output common mode of 340 mV against the 320 mV reference at ss_cold, because
   the CMFB diode ran at a Vds of 0.26 to 0.32 V while the steering devices that copy it sit near
   0.17 V. The diode is now cascoded by a low-voltage cascode biased from a self-cascode, and the
   common mode is within 5.5 mV at codes 0 and 63 at every corner (``signoff sim
   signoff/firgmcal.toml gm --corner CORNER``). The CM loop lost about 3.5 deg of phase margin, so
   ff_cold reads 48.9 deg. A first self-cascode scaled from the bias cell followed the square root of
   the code current and moved the error with the code, and a 16 um bottom device put the new cascode
   into triode at ss_cold, so the bottom device is 12 um long. The diode width is a steep trim
   (0.3 um moves the code-63 common mode by 26 mV).

DAC, comparator, switches and divider
-------------------------------------

Figures in this section come from the dac and comp decks through ``signoff sim`` (comp over 30
fixed-seed samples at tt) and, for the switch resistance and the comparator's common-mode
sensitivity and input capacitance, from hand ngspice runs of the leaf cells. All are on schematics.

DAC units in deep weak inversion
   The first DAC units (2 um by 1 um) sat at a VGS of 0.25 V, where drain-induced barrier lowering made
   code 0 give 20.2 uA instead of 15 uA. The units are now 0.5 um by 4 um, and code 0 gives 15.8 uA at
   tt (``signoff sim signoff/firgmcal.toml dac --corner tt``).

Slow DAC steps with series switches
   With series switches a mirror dropped into triode when its segment turned off and kicked the
   shared gate line by 49 mV, and a code step took 80 to 92 ns to settle to 0.25%. Idle segments are now
   steered to vdd by in-cell inverters, which gives 41 to 51 ns over the corners. The DAC therefore
   draws its full current at every code.

Comparator bench with unequal source impedances
   The first comp bench drove the signal pair from 50 ohm while the reference pair had 15 kohm. The
   kickback recovered unevenly and the mean offset read -10.8 mV. The signal pair is now fed like the
   replica node, and the mean offset is -0.3 mV.

Comparator offset dominated by the latch
   The first comparator sizing gave an offset sigma of 3.85 mV over 30 samples, because the gain ahead
   of the latch was low. A current-limiting tail, a weak NMOS latch and 48 um2 input devices brought it
   to 1.48 mV. Longer input devices or longer latch PMOS were worse (3.3 and 2.8 mV) because they lower
   gm/Id.

Switch too weak at ss_cold
   A 3 um NMOS switch measured 4.3 kohm at ss_cold on a 0.52 V node. Two fingers of 5 um give 1.06 kohm.

Known misses of these blocks
   The comparator's trip point moves by about 1.8 mV per mV of signal common mode at tt, because the
   current-limited tail starves the input devices at 0.52 V. Any common-mode error of the replica at
   the strobe therefore enters the threshold almost twice. The comparator's input capacitance is 118 fF
   in reset and 540 fF while it evaluates. The latch share of the offset was not measured for the final
   sizes.

Calibration and tone benches
----------------------------

Tone at twice the specified level
   The first tone run at tt printed input_vpp_mv = 200, because the bench split the differential peak
   wrongly between the two inputs. Each side now carries a quarter of the 100 mVpp, and the bench
   prints the measured input level beside its figures.

Warnings read as failures
   The first calibration run stopped on "Dynamic gmin stepping failed", a warning after which ngspice
   had found the operating point by source stepping. The bench now fails on errors, failed measures,
   time-step and matrix failures and aborted runs, and not on convergence-aid warnings.

Unsupported measure forms
   ``meas ... find v(a,b)`` and ``$&length(h)`` are not accepted in a control block. The differential
   is made with ``let`` first and the length is stored in a vector before it is echoed.

Findings of the first whole signoff run
---------------------------------------

These come from one whole ``signoff run signoff/firgmcal.toml`` in CI on a clean clone, on schematics.
None of them is mended yet, and each is listed in signoff/pending.

Wrong MSB decision at ss_hot
   At ss_hot f0 is 14.68 MHz at the reset code 32, below the target, yet the calibration ended at
   code 15 and 12.24 MHz. The first decision must have read the replica step as larger than the
   reference. The same common-mode sensitivity of the comparator that the trim of k absorbs at tt is
   the likely cause. Under mismatch at tt the samples split between codes 7 and 14 or 15, so the
   bit-3 decision is also taken on the wrong side in five of eight samples.

Slow settling after a supply ramp
   In the startup bench the replica common mode at the first strobe (263 ns after reset release) is
   197 mV off at tt and 630 mV at ss_cold, and it settles over about 1 us (8 mV at tt by the fourth
   strobe). The calibration bench starts from a converged operating point and does not see this, so
   its first decisions are more accurate than after a real power-up. The slow node has not been
   found yet. The output load slice, whose outputs are shorted, sits 46 to 84 mV from vcm at every
   corner.

Excess Q at ff_cold
   ff_cold calibrates to code 1, where the slices' phase lag at 15 MHz is largest (about 3 deg at
   code 0 against 2 deg at the typical code), and the lead resistors cancel only about 2 deg, so Q
   reads 3.64 and the gain at f0 1.69 dB.

Second cut: calibration at every corner
---------------------------------------

Figures in this section are from the schematic, run with ``signoff sim signoff/firgmcal.toml BENCH
--corner CORNER`` unless an entry names another run.

DC operating point lost with floating top plates
   After the sampling network and the CMFB sense ports were added, every operating point of the
   cmfb deck and of the calibration transient failed through gmin and source stepping and fell back
   to a transient operating point (about 45 s a point in cmfb, and the calibration transient took
   17 minutes at tt instead of 4). The filter alone failed as well, so the top plates were not the
   only cause. ``rshunt=1e12`` in the [spice] options puts 1 Tohm from every node to ground, and the
   operating point then converges by plain gmin stepping in 2 s. One picoampere at 1 V is below the
   devices' own leakage and moves no figure.

Nested common-mode loop of node 2
   With the cmfb deck on the core, node 2 read a return ratio of 180 deg at 1 kHz at code 63 and
   about 7 deg at code 0, and the deck voided the run. With node 2's sense opened, its common mode
   still returns through Gm3's input pairs, node 1 and Gm4, a weak path whose sign changes with the
   tail devices' output conductance. A transient common-mode step of 1 uA on node 2 settled to
   12 mV with no ringing, so the loop is stable. The deck now accepts a real return ratio of either
   sign at low frequency and reads the margin at the crossover as the distance from -180 deg.

Common-mode loop margin at code 0
   On the core, node 1's CM loop had 48.6 deg at tt and 45.3 deg at ff_cold at code 0, where the
   CMFB diode's pole falls with the current while the degenerated sense pair keeps the crossover
   almost fixed. Doubling the CMFB current (to raise that pole) with a diode twice as wide made the
   gm deck's operating point settle with both outputs near 1.0 V, a second stable state in which
   the sense pair is off and the boosters are railed, so that change was dropped. The steering
   devices went from 2 to 1.5 units and the fixed sinks from 3.5 to 4, which lowers the loop gain
   by a quarter and the diode node's capacitance with it. The worst margin is now 59.5 deg
   (ff_cold, node 1, code 0); the output common mode sits within 9 mV of vcm at every corner.

DAC unit
   The reference diode went from 16 to 20 units, so the unit is iref/20 (0.5 uA) and the calibrated
   codes move up by about a quarter. At the same time the current at code 63 falls by a fifth, and the
   gm deck reads 51.3 dB at code 63 at ss_hot (49.6 dB before).
