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

Gain at the trough of the signal at ss_hot (open)
   With the slice's outputs held about 25 mV under the common mode (the DUT's CMFB reference at
   0.295 V in place of 0.32 V, which moves the outputs by 25.3 to 27.7 mV at the four corners and
   two codes), the gain at code 63 falls to 47.38 dB at ss_hot, under the 48 dB of gm_gain, against
   49.19 dB at the common mode (gm bench, CI run of acd5ab3). At that corner and code the NMOS
   cascode sits 17.7 mV inside triode at the trough and the sink keeps 5.6 mV above VDSsat. The
   sinks and cascodes must run at an inversion coefficient of 0.3 or less, with a cascode bias that
   tracks VDSsat, and the core must then be redrawn. Not done yet. The same run gives the
   boosters' and the bias cell's loops 56.6 to 59.3 deg of phase margin at every corner, the boosters
   crossing unity at 41 to 110 MHz. The boosters' loop gain is only 2.2 to 7.2 dB at 10 Hz and 16
   to 24 dB from 100 kHz to 3 MHz (computed from the same run's probe data), because at DC the
   cascode's current is set by the high-impedance output.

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

Comparator and sampling network
-------------------------------

Figures marked "prototype" come from hand ngspice runs of a SPICE prototype of the StrongARM and the
sampler, at tt and on schematics, driven as in benches/comp.sp. The others come from ``signoff sim
signoff/firgmcal.toml comp`` on the committed schematics. All are schematic figures.

Latch state loading the StrongARM
   With the NOR latch straight on the StrongARM outputs, the prototype tripped 4.7 to 6 mV off at
   the top plates with no mismatch at all. The latch holds the previous decision, so one NOR gate's
   input saw its output high and the other's low, which loads outa and outb unequally during
   regeneration. Each output now drives an inverter pair, whose input state is the same on both sides
   at every strobe, and the systematic offset fell below 0.05 mV.

Input channels forming on floating gates
   The first StrongARM switched its tail. When the strobe rose, the input devices' channel charge was
   drawn partly from dp and dn, which fell to -0.8 V and were clamped by the reset devices, and the
   floating top plates jumped by about 110 mV. The mismatch of the small reset devices then set the
   offset (prototype sigma above 100 mV with only their mismatch enabled, 4.1 mV in total). The tail
   is now a biased current source that never switches, so the input channels stay formed and the
   reset devices only hold dp and dn low. The comparator draws about 75 uA at tt.

Kick converted by unequal bottom-plate switches
   With the crossover of Cr, the p side's bottom plate sits on vrefn through a strong switch and the
   n side's on vrefp through a weak one (0.52 V leaves the NMOS little overdrive). Any common-mode
   kick on the top plates while the StrongARM evaluates then becomes a differential error. With a
   switched tail this was 4.75 mV at the top plates (1.8% of Vref, prototype). With the always-on
   tail and one tgate per path it was 0.15% at tt and 0.42% at ss_cold (prototype). Each vrefp path
   now has three tgates in parallel, and the static trip is -0.07 to 0.13% over the four corners
   (comp at each corner). Ending both bottom plates on vrst with Cs = Cr removed the error entirely
   (below 0.01%, prototype) but limits alpha to about 0.38, so it was not kept.

Tgate on the top plates
   A tgate as the top-plate reset switch injects about 10 fC into the floating plate as pre falls.
   The kick passes through Cr to bottom plates still held through unequal switches, at the moment the
   reference charge is captured, and the trip moved by -0.155% at tt (prototype, 0.9983 of the ideal
   Cr/Cs ratio). The plate_reset leaf (one 0.5 um NMOS) restores the ratio to within 0.003%.

Bottom plates moving before the top plates float
   Driven by pre and preb alone, the vrefp switch (NMOS at 0.52 V) opens before the top-plate switch
   at 0.30 V, so the bottom plate takes feedthrough while the top plate still follows it. With a tgate
   on the top plates the trip moved by -0.70% at tt (prototype), and a copy of pre delayed by two kit
   buffers was planned for the bottom plates. With plate_reset the delayed pair changes the static
   trip by only 0.03 to 0.07% at the four corners (comp decks run both ways), so the sampler takes
   pre and preb alone.

Finger width in the kit model
   A 32 um single-finger PMOS carried 2.5 times the current of a 4 um one at the same bias, against
   8 times with eight fingers (hand run, tt). Every device in these cells keeps its fingers at 4 um
   or less.

Latch share of the offset
   With an always-on 45 uA tail, a 2 um by 0.5 um latch on both sides gave 1.86 mV of sigma over 16
   prototype samples, 1.6 mV of it from the latch. A long, weak NMOS pair (2 um by 2 um) lets the PMOS
   pair regenerate first, and a wide PMOS pair (16 um by 0.5 um) lowers its own mismatch. With 36 um
   by 0.5 um inputs the offset sigma is 1.03 mV over 30 samples at tt (``signoff sim
   signoff/firgmcal.toml comp --corner tt --samples 30``). The same 30 seeds with the input pair's
   mismatch switched off give 0.60 mV, which is 34% of the variance (hand runs of the comp deck,
   first case only). A 24 um latch PMOS brings this to 0.51 mV (about 27%) but moves the ramp trip
   at tt from -0.71 to -0.84%, and was not taken.

Aperture against offset
   The input pair integrates while the replica keeps moving, so the StrongARM decides on the step
   0.26 to 0.46 ns after the strobe. On the 8 mV/ns ramp the trip reads -0.61 to -0.84%, of which
   -0.54 to -0.97% is aperture once the static trip is taken off (comp at each corner). A faster
   StrongARM (90 uA tail) read -0.48% at tt but 1.55 mV of offset sigma (prototype, 20 samples), and
   the switched tail read -0.22% with 4 mV. The offset row was given priority at first, since the
   aperture is the same at every bit and goes into k. The next entries bring the ramp trip within
   0.5%.

Static trip at ss_cold after the smaller switch
   With the tgate's NMOS cut to 4 um in two fingers, the static trip read 0.085% at tt, 0.27% at
   ss_hot, 0.53% at ss_cold and -0.01% at ff_cold (comp at each corner, 36 um inputs), so ss_cold
   missed the 0.5% target before the ramp was even considered. With every tgate of the sampler
   replaced by an ideal switch in a hand run of the comp deck, the static trip fell to -0.04% at tt
   and -0.03% at ss_cold, and the ramp trip grew to -0.74% and -0.99%. The static trip is therefore
   the StrongARM's common-mode kick, converted by the unequal bottom-plate switches. The top plates
   rise by about 26 mV within the first 0.4 ns of evaluation and by 170 mV before the decision,
   pulled up through the input devices' gate capacitance as the tail and dp and dn rise. A faster
   StrongARM decides sooner but kicks faster, which raises this trip, so only changes that take
   capacitance off the input devices or the integrating nodes help both trips.

Ramp trip within 0.5%
   Each change below was tried alone or in the combination shown, in hand runs of the comp deck with
   the comparator netlist edited (schematic, --samples 0). The offset sigma is over the 30 fixed
   seeds at tt, from hand runs of the static case, which gave 1.03 mV for the starting design and
   agreed with signoff to 0.001 mV where both ran.

   =======================================================  ========  ===============  ==========
   change from 36 um inputs, 2 um and 0.5 um resets         ramp, tt  static, ss_cold  sigma (mV)
   =======================================================  ========  ===============  ==========
   none                                                     -0.624    0.529            1.03
   strobe inverter doubled                                  -0.612    0.529
   resets 1 um on dp and dn, 0.3 um on outa and outb        -0.526    0.541
   latch pmos 8 um                                          -0.476    0.591
   latch pmos 12 um                                         -0.538
   latch nmos 1 um long                                     -0.563    0.541
   tail 56 um (16% more current)                            -0.514    0.602
   bias resistor 190 um (more current)                      -0.502
   inputs 24 um                                             -0.568    0.419
   inputs 28 um by 0.4 um, resets 0.5 um and 0.3 um         -0.430    0.470
   resets 1 um and 0.3 um, inputs 24 um                     -0.482    0.431
   same with latch nmos 1 um long                           -0.408    0.431            1.63
   resets 0.5 um and 0.3 um, inputs 24 um, latch nmos 1 um  -0.322    0.407            1.56
   resets 0.5 um and 0.3 um, inputs 24 um (kept)            -0.383    0.419            1.29
   kept design with a 52 um tail                            -0.334    0.431
   kept design with 0.15 um resets on outa and outb         -0.370    0.419
   =======================================================  ========  ===============  ==========

   Narrower inputs and smaller resets take capacitance off dp and dn, so the pair reaches the latch
   threshold sooner, and the narrower inputs also kick the floating plates less. The 0.5 um resets
   leave dp and dn at about 50 mV while the strobe is low, which saves a little more of the ramp. A
   shorter latch NMOS or more tail current shortens the aperture further but costs offset or raises
   the static trip at ss_cold. With 0.3 um resets on dp and dn the resets no longer sink the whole
   tail current and the ss_cold run failed its strobe check, so that size was dropped. The kept
   design then read as follows (comp at each corner, --samples 0, after the supply figure was added).

   ================  ========  ========  =========  ========
   figure            tt        ss_hot    ss_cold    ff_cold
   ================  ========  ========  =========  ========
   trip_static_pct   0.060     0.207     0.419      -0.025
   trip_ramp_pct     -0.383    -0.357    -0.258     -0.346
   trip_error_pct    0.383     0.357     0.419      0.346
   alpha             0.477     0.497     0.494      0.454
   supply_ua         73.9      59.6      57.3       93.3
   ================  ========  ========  =========  ========

   The offset sigma is 1.29 mV over 30 samples at tt (``signoff sim signoff/firgmcal.toml comp
   --corner tt --samples 30 -j 2``), against 1.03 mV with the 36 um inputs. The larger alpha comes
   from the smaller input capacitance on the top plates. The resets were later made 0.52 um long
   against mismatch (Calibration under mismatch at the corners), and the ramp trip is outside 0.5%
   again.

Output latch metastable before the first strobe
   The bench's operating point left the NOR latch at mid-rail (q and qb at 0.61 V at tt), where it
   drew 18 uA until the first decision, so a supply figure taken before the first strobe read 92 uA
   instead of 74 uA. The comp deck now starts the latch set with ``.ic`` and takes supply_ua as the
   mean current over the 9 ns before the first strobe. The static trip at tt moved by 0.012%, one
   step of the bisection.

Tail bias recovering after a decision
   While the strobe is high the tail node rises to vdd and couples into the bias node through the
   tail's gate-drain capacitance. The 6 uA diode pulls the bias back with a time constant of about
   8 ns, and the tail carries 109 uA 2 ns after the strobe falls, 82 uA after 8 ns and 68 uA after
   40 ns (hand run of the comp deck at tt). The sequencer raises the strobe once in eight clock
   cycles, 175 ns after the previous one falls, so every decision of the search meets the settled
   bias that the bench strobes from.

Idle copy heavier than the replica's node
   The idle copy of the sampling network carries two dummies of the comparator's old 36 um input
   device, and the replica's node no longer sees the same load. Seen from the node at 15 MHz
   through Cs, with the strobe low and the top plate held near 0.3 V through 1 Gohm, the replica's
   side reads 84.0 fF with the 36 um comparator and 78.1 fF with the 24 um one, while the idle copy
   reads 95.6 fF (hand AC runs of the cells at tt). Two 16 um dummies (four fingers) would read
   78.4 fF at tt, 83.8 fF at ss_cold and 72.7 fF at ff_cold, against 78.1, 83.2 and 73.4 fF for the
   replica's side. Until the idle copy follows, the filter's nodes carry about 17 fF a side more than
   the replica's.

Gate leakage against the idle holder
   A dummy input device with source, drain and well on vdd leaks 75 pA to 1.2 nA through its gate
   (tt to ff_cold), and the off holder pulled the idle top plate only to 0.9 to 1.1 V. The dummies now
   sit at the plate's own level with no current. Two copies of the input device give 95.6 fF of series
   load at 15 MHz against 97.0 fF for the replica's node during its window at tt, a ratio of 0.973 to
   1.004 over the four corners and ff at 85 C (hand AC run of the cells, top plates held near 0.3 V
   through 1 Gohm for the operating point).

Bench traps
   ``reset`` forgets the save list, so device quantities such as the tail's vdss were missing from
   every run after the first. The save command is repeated before each transient. The kit's MIM
   model puts 55 mohm in series with each capacitor, and against those branches the default 1 pA
   current tolerance stalled the time step near the crossover (node outp or crossb) in 1 to 3 of 30
   samples and once at ff_cold. abstol is 100 pA in the comp deck, which moved the offset of a
   failing sample by 0.1 uV against a run with a 0.1 ns step limit. A shunt of 1 Tohm on every node
   and a plain capacitor for the replica node each cured some samples but not all.

Crossover kick on the replica node (open)
   When the bottom plates cross over, the replica's node moves by the series charge of Cr and Cs.
   With a 1.5 pF node the differential step is -4.1 to -5.7% of Vref (release_kick_pct at each
   corner). The network measures the node's whole step, so the trip holds, but the replica must
   integrate that much more than Vref and f0 calibrates about 5% high unless k absorbs it. Crossing
   over while the replica's outputs are still held by the precharge, at least a few precharge time
   constants before the replica's release, would put this charge into the precharge ladder instead.

Start-up and layout rule scripts
--------------------------------

Each entry gives a failure met, its cause and its fix, with the run that showed it. All simulations
are on schematics. The hand runs named "held" are the startup deck with rst_n kept low, so that the
code stays at 32 and only the supply ramp (settled at 200 ns) moves the circuit. Figures in the first
two entries are from the core after the charge-domain comparator was merged, unless they say
otherwise.

Slow vbpc after a supply ramp
   A hand rerun of the startup deck at tt with the bias lines saved showed vbpc still falling at
   1.75 mV/ns from 0.92 V at 300 ns to 0.57 V at 500 ns (first core). During the ramp the MPD diode
   holds vbpc within a threshold of vdd while its pull-down, the one-unit MQT current, is still
   starved, so vbpc then slews down the PMOS cascode gates of every slice (about 3 pF) at that one
   unit. MPNC stays off meanwhile, so vbn and every sink wait behind it. In the held runs the filter
   nodes settled within 2 mV only 874 to 883 ns after the start of the ramp at tt and 947 to 952 ns at
   ss_cold.

   The bias cell now has a start-up path of four devices. MUP (an eighth of a unit on vbp) pulls a
   sense node st high and MUN (a quarter of a sink unit on vbn) pulls it low once vbn is within about
   25 mV of its value. While st is high, MUS connects vbpc to the vbn line and the follower MUV
   charges the vbn line from vdd. MUS ends on vbn rather than on vss because a first version to vss
   dragged vbpc to 7 mV at ss_cold, and the long MPD diode then took about 230 ns to bring it back.
   With the path and the wider vbn branch below, the held runs settle within 2 mV after 571 to
   582 ns at tt and 598 to 612 ns at ss_cold. In steady state st sits at 59 to 67 mV, so MUS and MUV
   are off, and the path costs the MUP current of about 0.5 uA at code 32. The operating points of
   vbp, vbn and vbpc are unchanged to 0.01 mV at every corner (hand operating point of the bias
   cell).

Sink line behind a code step
   With start-up fixed, the startup bench on the first core (``signoff sim signoff/firgmcal.toml
   startup --corner CORNER``) still read 19.6 mV at tt, 24.2 mV at ss_cold and 39.2 mV at ss_hot, at
   strobes long after the bias had settled. A hand deck that steps the code of the whole core with
   pre held high showed the cause. A step from 32 to 16 moved the common mode of node 1 by -129 mV at
   tt, and it was still 29 mV off 150 ns after the step, which is when the strobe comes. The tails and
   top sources follow vbp within tens of nanoseconds, but vbn drives the sink gates of every slice
   from a two-unit diode and lags by about 100 ns, and the degenerated CMFB sense has too little
   transconductance to absorb the current difference. The vbn branch (MPN, MPNC, MBC, MB) is now
   four times as wide at the same current density, so its voltages stay as they were. On the merged
   core the same step leaves node 1 and node 2 at -20.8 and -31.2 mV after 150 ns with a twofold
   branch and at 2.3 and -2.1 mV with the fourfold one, and the startup bench read 30.1 mV at tt with
   the twofold branch. The bias cell draws 85.3 uA instead of 59.7 uA at tt and code 32 (hand
   operating point), about 31 uW at 1.2 V with the start-up path. A twofold vbpc branch changed the
   step by under 4 mV and was not taken. The cal bench at tt (``signoff sim signoff/firgmcal.toml cal
   --corner tt --samples 0``) reads the same code (38), f0 (17.375 MHz) and Q (3.283) with and without
   the new bias and load, and power_mw is 1.061 against 1.081 mW, because the new load has no folded
   branches and no CMFB.

Output load on diodes
   The idle output load slice, whose outputs were shorted, sat 46 to 84 mV from vcm at every corner in
   the first whole run. The load is now the new leaf xschem/load.sch, the two input pairs and tails of a
   slice whose drains go into NMOS diodes, with no CMFB. A 56 um diode sat at 0.22 V at tt, and the
   168 um diodes (21 fingers of 8 um) sit at 0.19 V at tt, 0.26 V at ss_cold and 0.17 V at ff_cold at
   code 32 (0.14 to 0.27 V over codes 0 to 63), against a folding node of 0.16 to 0.18 V. The common
   sources of the pairs stay within 1.2 mV of a working slice's at codes 0, 32 and 63 at every corner
   (hand operating point of a slice and the load side by side, first core), so the load presents a
   slice's input capacitance. A plain diode cannot sit at 0.17 V at ss_cold without several times the
   width.

Reset release
   rst_n is released 0.5 us after vdd has settled. The held runs settle within 2 mV about 0.4 us after
   the end of the ramp at tt and ss_cold, and the first strobe comes a further 263 ns after the
   release. The startup bench uses exactly this delay.

Two wide lines side by side missed
   The first wide-spacing script used KLayout's two-input separation check between all lines and the
   wide ones with shielding on, in the form the kit's deck uses for these rules. Two Metal2 lines
   0.5 um wide and 0.23 um apart over a 2 um run passed (pytest tests/test_rules.py,
   test_two_wide_lines_both_wide), because each wide line is in both inputs and shields itself.
   Shielding is now off, and both orders of wide and narrow line are in the tests.

Square corners in the LU.b distance
   Growing the ties by 20 um with KLayout's default sizing gives square corners, so an N+ corner
   20.1 um away diagonally (14.2 um in x and y) passed. The ties are grown by a 720-gon disk, and the
   diagonal case is a test (a hand run with box sizing put in its place returned no violation).

Drawn core
----------

Failures met while drawing the core in Magic Tcl (layout/core.tcl), each with its cause and fix.
Magic's DRC count comes from the script's own ``drc check`` of each cell. Kit DRC and LVS results
come from ``signoff run CONFIG --only drc,lvs`` on development configurations of single cells.

Instance moved to the wrong place
   ``move by -0.31um -0.37um`` moved a generated pmos in y only, and the slice's first LVS showed
   its drain stripe 0.31 um off the drain bar. Magic reads a negative x in that form as 0. Every
   device is now placed by setting the box at its computed lower left corner before
   ``magic::gencell``, and the script stops when the instance lands elsewhere.

Gate pad beside a drain stripe
   A gate contact carried 0.45 um out of a single-finger device puts its via pad 0.6 um from the
   drain stripe's pad, which leaves 0.2 um of metal2 (M2.b, Magic DRC on the slice). The quads'
   left gate exits reach 0.55 um, and every other single-finger device leaves its gate on the
   side of its source.

Notches between pads of one net
   Two hooks of outn 0.59 um apart, one from the nmos cascode and one from the pmos cascode, left
   0.19 um notches in metal3 and metal4 where both pads met the track (M3.b, M4.b). The script's
   own check of metal4 verticals now refuses two verticals closer than 0.605 um unless they are on
   one line, whatever their nets.

Hook beside the drain stripe it crosses
   Source hooks of up=0 devices and drain-bar hooks placed off the stripes came within 0.18 um of
   a drain stripe's end (M2.b) and opened a notch on a source stripe (M1.b). Hooks now sit on a
   stripe or midway between two.

Drain bar ending short of its neighbour
   The metal2 bar meant to join the drains of MFP and MGP was drawn from MFP's right edge, but
   MFP's last stripe is a source, so MGP's drain was left open. LVS of the slice named the net
   (one nmos drain alone). The bar now starts at MFP's last drain.

Gate on the wrong bias line
   MCN's gate was hooked to vbnc. LVS of the slice listed vbpc one pmos gate short and vbnc one
   over. Fixed in the hook list.

Booster sources not joined
   The metal1 joining MXBP's and MXAP's sources ran between the device edges, while MXAP's source
   stripe is at its right edge, so xsp had two pieces (LVS of the slice). The joint now spans both
   source stripes, and likewise for xsn.

EXTBlock between resistor segments
   Each rppd segment's EXTBlock grown by 0.18 um left 0.12 um to the next segment's (EXT.b 0.31 um,
   kit DRC of the slice). layout/extblock.py merges blocks closer than 0.31 um. R2's serpentine was
   moved 0.4 um up for the same reason against R1's.

Resistor heads under minimum area
   The rppd generator's metal2 pads at the joined heads of a serpentine are 0.133 um2 (M2.d, Magic
   DRC). The metal1 joints between heads are now doubled on metal2.

Well tie at the cell edge
   The n+ well ties ran to the slice's edge, where the well encloses them by nothing (NW.e, Magic
   DRC). The ties stop 0.3 um short of each edge, and the wells abut.

Via4 beside the capacitor's bottom plate
   A via stack from a substrate tie to the bottom plate under the plate's corner is refused by
   Magic's rule MIM.i, though the kit deck passes it. The tie now sits on a metal5 tab outside the
   plate.

Resistors lost in the second GDS file
   The first build wrote each leaf cell and then the core from one Magic session. LVS of the core
   then found no rppd at all, and the extracted core simulated at 28.8 MHz with a Q of 0.8
   (``signoff sim`` of the response deck on a development configuration), because every rppd cell
   written a second time had lost its pSD. The build now writes core.gds alone.

Wiring on the integrating nodes
   The first bus channel ran every bus over the whole row at a 0.8 um pitch, with n1p beside n1n.
   Extraction gave n1p 289 fF of wiring, 71 fF of it to n1n, which a differential signal sees
   twice, and the response deck read f0 16.4 MHz against 20.0 MHz on the schematic. Each bus now
   spans only its own drops, node 1 and node 2 share one span, and no node bus runs beside its
   own complement. n1p then read 237 fF, most of it inside the slices.

Slice supplies and pins short at the switch row
   The first switch row ended its rails at a group's last cell, and one vss drop met gm4c's s2p drop
   0.2 um away: LVS of the core named vss and s2p shorted, and the kit deck found M4.b there. Every
   drop of the core now goes through the script's metal4 check, and a block below the buses is
   moved right, 0.2 um at a time, until all of its drops are clear of the slices' drops. The rails of
   a switch group are drawn after that move, so they reach the tie at its end.

Singular matrix on the extracted core
   The response deck on the extracted core spent 2 minutes on each operating point (``signoff sim
   signoff/firgmcal_core.toml response --corner tt``, 6.5 minutes for the first version of the deck).
   The inner nodes of each cmfb resistor's chain of rppd segments touch nothing but the resistor
   model, so the first matrix is singular and ngspice falls back to a transient operating point
   through 6800 fF of coupling capacitors. The schematic core also fails gmin and source stepping,
   in 19 s. The deck now sets ``rshunt=1e12`` and runs a single sweep, 46 s at tt.

Gain at the peak raised by the wiring
   On the extracted core the response deck reads 1.40 dB at tt and 1.80 dB at ff_cold, against
   0.87 dB and 1.30 dB on the schematic (code 32). A development deck, not kept in the repository,
   drove each node alone through 1 F at 15 MHz with the others held (tt, code 32, pre low, chopper
   still): 1815 fF per side on node 1, 1720 fF on node 2 and 2087 fF on the replica's capacitors
   extracted, against 1471, 1489 and 1866 fF on the schematic. Each folding node carries about
   32 fF of wiring (extracted slice). The lead resistors were sized for the schematic's node and
   folding-node capacitance.

Coupling between node 1 and node 2
   The first bus order put s1p beside n2p and s2p beside outp, so about 28 fF per side joined node 1
   to node 2 in phase, which acts as a negative damping conductance. Each node bus now lies between
   its own sense bus and a supply bus. The response deck at ff_cold moved only from 1.80 to 1.79 dB,
   so this coupling was not the cause of the rise.

Folding-node wiring and the peak gain
   Adding 32 fF from each slice's fp and fn to vss in a copy of the schematic core raised the gain
   at the peak at ff_cold from 1.30 to 1.67 dB (``signoff sim`` of the response deck with
   --schematic), while 340 fF and 220 fF more on node 1 and node 2 lowered it to 1.19 dB. The
   extracted slice has 30 fF of wiring on fp and 32 fF on fn, a third of it to vss and the rest to
   vbn, vcmc and the neighbouring tracks in channel B. With the six lead resistors of the extracted
   netlist lengthened by hand from 2.4 to 3.6 um, ngspice gave 1.23 dB at ff_cold and 0.82 dB at tt.

Holder narrower than a contact
   The idle plate holder (a 0.15 um NMOS) is drawn by the kit's generator as a dogbone, whose gate
   contact metal lies 0.12 um from the drain contact's metal1 (M1.b) and whose drain metal1 is
   0.063 um2 (M1.d). The kit deck found four of each in the first core with the holders (``signoff
   run signoff/firgmcal_core.toml --only drc,lvs``). The holder is now generated without gate
   contacts, the script contacts the gate 0.4 um above the channel centre, and the drain metal1 is
   grown away from the gate.

Sampling network drops beside their pins
   The sampling network cell's bounding box started at (0.2, 0.5) um, while the core places a cell
   by its bounding box and drops to the pins at their cell coordinates. Each drop met its pin with
   only 0.1 um of overlap, which LVS and the kit deck passed. The cell is now drawn from its own
   origin.

Replica against a rail in the node inventory
   With pre low the replica's inputs sit on the k Vref taps, so at the operating point it has
   integrated 85 mV to a rail, 1.04 V differential (nodes deck with the taps, schematic, tt). The
   first inventory took the replica's 2087 fF in that state. benches/nodes.sp now puts both replica
   inputs on vcm, which is where the window starts, and voids the run when the replica sits more
   than 50 mV off its centre.

Floating top plates at the operating point
   The top plates float during the window, so the operating point put them at 0.70 V, where the
   comparator's input devices conduct far less than at the reset level. The nodes deck now ties each
   plate to vrst through 1 Gohm, which is 10^4 times the plate's impedance at 15 MHz. The replica's
   node moved from 1800.0 to 1801.5 fF (tt, extracted).

Slow operating point of the extracted core
   The nodes deck took 137 s at tt for its four operating points, because the first Newton
   iteration from zero fails on the extracted core and both gmin methods fail before source stepping
   converges. With ``.option noopiter`` dynamic gmin stepping converges alone, in 8.4 s against 44 s
   (hand runs of the deck at tt). The response deck does not gain from it (48.6 s against 40.1 s,
   its gmin stepping still fails), so it keeps the default.

Two extracted runs of one configuration at once
   Two ``signoff sim`` runs of firgmcal_core on the extraction, started together with different
   --out folders, share the extraction, and one of them failed with "the port sample has no label
   on a drawn shape of the top cell" while the GDS was sound. Extracted runs are now started at
   least 20 s apart.

Node capacitance and the integrating capacitor sizes
   The nodes deck drives each node alone at 15 MHz through 1 F, with the others held, at code 32 in
   the replica's window, and prints the capacitance per side in differential drive. Node 1 includes
   the 10 fF port load of the response deck. In the table the MIM share is the integrating
   capacitor with its lead resistor (the kit's models alone, hand run at each corner), devices are
   the rest of the schematic total, and wiring is the extracted total less the schematic one.
   Before the change C2 was 27.8 um, the replica's capacitors 28.8 um and every lead resistor 2.4 um
   (``signoff sim signoff/firgmcal_core.toml nodes --corner C`` on the extraction and with
   --schematic).

   =======  ======================  ======================  ======================
   corner   node 1 fF               node 2 fF               replica fF
            total (MIM, dev, wire)  total (MIM, dev, wire)  total (MIM, dev, wire)
   =======  ======================  ======================  ======================
   tt       1795 (1002, 489, 304)   1716 (1163, 336, 216)   1802 (1248, 295, 259)
   ss_hot   1917 (1102, 507, 308)   1849 (1278, 351, 220)   1943 (1371, 308, 264)
   ss_cold  1897 (1102, 493, 303)   1835 (1278, 340, 217)   1932 (1371, 301, 261)
   ff_cold  1681 (903, 482, 296)    1589 (1048, 330, 212)   1666 (1124, 286, 256)
   =======  ======================  ======================  ======================

   The replica's node was 5% heavier than node 2 at every corner, and node 2 3.3 to 5.5% lighter
   than node 1. C1 stays the smallest legal 1.0 pF MIM (25.8 um), since node 1 was not the
   heaviest. C2 is now 28.74 um and the replica's capacitors 28.73 um, and every lead resistor is
   4.9 um. The same runs after the change:

   =======  ======================  ======================  ======================
   corner   node 1 fF               node 2 fF               replica fF
            total (MIM, dev, wire)  total (MIM, dev, wire)  total (MIM, dev, wire)
   =======  ======================  ======================  ======================
   tt       1793 (1000, 489, 304)   1790 (1237, 336, 217)   1790 (1237, 295, 259)
   ss_hot   1912 (1098, 507, 308)   1928 (1357, 351, 220)   1927 (1356, 308, 264)
   ss_cold  1893 (1097, 493, 303)   1914 (1357, 340, 217)   1917 (1356, 301, 260)
   ff_cold  1680 (902, 482, 296)    1659 (1116, 330, 212)   1658 (1116, 286, 256)
   =======  ======================  ======================  ======================

   The replica now stays within 0.2% of node 2 at every corner. Node 2 against node 1 moves from
   -1.3% at ff_cold to +1.1% at ss_cold, because the MIM share moves with the capacitor corner and
   the rest does not. The wiring is 15 to 22 times the estimated wire loads that the models
   configuration adds to the schematic core (17, 10 and 14 fF).

Lead resistors for the extracted core
   With the new capacitors and the 2.4 um lead resistors the extracted core peaked at 1.24 dB at tt
   and 1.61 dB at ff_cold, and with 4.8 um at 0.13 and 0.54 dB (response deck on the extracted
   netlists with the sizes edited by hand). The gain falls about 0.46 dB per um of lead resistor at
   both corners, and the spread over the corners stays about 1 dB, so 4.9 um centres it. The
   response deck after the change (``signoff sim signoff/firgmcal_core.toml response --corner C``,
   extracted, and with --schematic):

   ===================  =====  ======  =======  =======
   code 32              tt     ss_hot  ss_cold  ff_cold
   ===================  =====  ======  =======  =======
   gain_db, extracted   0.09   -0.02   -0.53    0.50
   f0_mhz, extracted    14.05  11.55   13.26    16.51
   q, extracted         2.99   2.96    2.80     3.15
   gain_db, schematic   -0.64  -0.73   -1.25    -0.22
   f0_mhz, schematic    16.13  13.11   15.05    19.17
   q, schematic         2.69   2.65    2.51     2.84
   ===================  =====  ======  =======  =======

   The schematic core has none of the wiring, so the longer lead resistors overcompensate it. The
   models configuration still simulates the schematic core with the estimated wire loads, and will
   read a lower gain and Q until the core gets its layout key there.

Calibration on the extracted core
---------------------------------

Runs named r1 and r2 are ``signoff sim signoff/firgmcal.toml cal --corner tt,ss_hot,ss_cold,ff_cold
-j 4 --samples 0 --out build/signoff/rN`` on the extracted core. Figures marked "hand run" come from
calibration transients of the schematic core at tt, written by hand from the cal bench's deck with
one change each, cut at 0.37 us after the first release and not kept in the repository.

Charge lost at the mid-window chop
   The replica's input and output choppers switched on the same edge, while the slices' output
   current reverses about 1 ns after their inputs swap. For that time the current charged the caps
   the wrong way. Fitted on repp - repn about the first chop edge (hand runs), the loss was 3.18% of
   the window's step with the output chopper on chop, 2.51% through one sg13g2_dlygate4sd1_1,
   1.93% through a dlygate4sd3_1 and 1.74% through a dlygate4sd3_1 and a dlygate4sd2_1. The output
   chopper now has its own core ports, chopo and chopob, driven at the top level through the two
   delay cells (spice/firgmcal.spice). The rest of the loss did not fall with more delay, so it is
   not the slices' delay alone; it is left in the k terms below. The cal bench now prints the loss
   of every window from three points of the ramp about the chop edge (chop_loss_pct, the mean of
   the six windows, and chop_loss_worst_pct).

Operating point of the extracted circuit at full supply
   With the idle top plates held only by an off device, the calibration transient's operating
   point at full supply failed gmin and source stepping and the transient operating point at ss_cold
   and ff_cold (run r1 and an earlier run of the same corners). ``rshunt=1e9`` in place of 1e12 let
   an operating-point-only copy of the ff_cold deck converge by source stepping, but the ss_cold deck
   still failed with rshunt=1e9, with ``.option noopiter`` and with ``gminsteps=100`` (hand runs of
   its operating point alone, each ending in nan). The cal and tone transients now start from
   power-up: supply, references and iref ramp from zero over 100 ns, whose operating point has every
   source at zero, and rst_n is released 0.5 us after the ramp, as the README's port table states.
   The iref diode's voltage, which ties the three runs of one mismatch sample together, is read just
   before the release and must agree with the operating points' value within 0.1 mV. rshunt stays at
   1e9: 1 Gohm on a top plate moves a 50 ns window by less than 0.1 mV. A singular-matrix warning
   inside gmin or source stepping no longer voids a run, since ngspice retries the step and a failed
   operating point ends in an error line that still does.

Comparator current after done
   At tt the extracted circuit drew 1.244 mW at the calibrated code, 44 uW over the limit, and the
   comparator's always-on tail took about 75 uA of it. The comparator now has an enable: after done,
   en falls, an nmos opens the bias branch and a small pmos lifts the tail's gate to vdd. In the
   search en is held high and the comp bench ties it to vdd, so its figures do not move.

DAC range on the extracted core
   With the unit iref/20 on a base of 24 units the extracted core calibrated to code 44 at tt and 23
   at ff_cold, and ss_hot ran into the top stop (code 63, range_err). The current it needs at ss_hot
   is about twice the current at ff_cold. The unit is now iref/16 (0.625 uA) on a base of 22 units,
   which gives codes 15, 29 and 59 at ff_cold, tt and ss_hot in run r1 (k 0.2122), and a span of
   3.74 (dac bench, tt).

   The larger current at code 63 costs the slices' gain there: the gm deck (one slice, schematic)
   read 49.2 dB at code 63 at ss_hot in the CI runs of 67a858d and 68691e8, above the 48 dB of gm_gain but under the 51 dB that the
   review asked for at that code and corner (R6), which the iref/20 unit had met (51.3 dB). Not
   met in this cut. ss_hot calibrates to code 55 in that run, so the figure at 63 bounds the
   gain at the calibrated code from below.

k terms
   The calibration sets the code at which the replica's step over the window reaches Vref, so any
   term that shortens the step raises f0 by as much. Measured terms, with the run that measured each:

   ========================================  ==========================  ====================
   term                                      effect on f0                run
   ========================================  ==========================  ====================
   chop loss, mean of six windows            +1.0% tt, +1.3% ss_hot,     r2, chop_loss_pct
                                             +1.8% ss_cold, +2.7%
                                             ff_cold
   window edges (strobe less release)        +0.12 to +0.22%             r2, window_error_pct
   precharge start error, worst release      3.0 to 6.0 mV, up to 1.5%   r2, start_error_mv
                                             of the 0.4 V step
   comparator trip against Vref              0.35 to 0.42%               comp bench, schematic,
                                                                         earlier section
   SAR truncation (the code stops at the     +0.5% on average, half the  r2, f0 at the code
   first step above Vref)                    1% step of f0 per code      and at code 32
   replica against node 2, Gm/C              +0.3% at tt                 nodes bench, tt, code
                                                                         44, extracted before
                                                                         the chopo ports
   ========================================  ==========================  ====================

   Large-signal Gm at k Vref, switch charge and the drop across the replica's lead resistor were not
   measured apart in this cut; they are inside the calibrated f0 of each run. With k = 0.2122 the
   calibrated f0 read 15.17 MHz at tt, 15.42 at ss_hot and 15.16 at ff_cold (r1; ss_cold's operating
   point failed there). Run r2 had k lowered by 2% and read 15.46, 15.75, 15.96 and 15.37 MHz at tt,
   ss_hot, ss_cold and ff_cold: lowering k raises f0, since the replica's input is k Vref, and the
   2% went the wrong way. The divider now sets k = 0.2175, 2.5% above 0.2122, which centres the four
   corners of r1 and r2 scaled to it (about 14.8 to 15.3 MHz); the sum of the terms above is within
   3%. The CI run records the calibrated figures.

Operating point of the response decks
   The CI run of commit ed78465 (clean clone, ``.ci/run``) lost the ss_cold calibration in its
   last response deck (code 37): gmin and source stepping failed and ngspice's default transient
   operating point ran for 24 CPU minutes and failed. With ``optran 1 1 1 1n 2u 0`` before ``op``
   the same deck, run by hand, found the operating point in 154 s, with the iref diode at the
   value of the run's other decks (0.43984 V). The response decks of the cal bench carried that
   line from then on, and since the CI-time work below they take the transient operating point
   first. The calibration transients keep their start from power-up. In the CI run of commit
   67a858d the ss_cold calibration then completed (15.24 MHz, code 37).

CI time
   The CI run of ed78465 took 49 minutes of wall time in the spec group of firgmcal (2940 s) against
   35 minutes allowed, 298 CPU minutes in all: cal 190 (12 runs, each transient 670 to 740 s on
   the extracted core), tone 59 (4 runs, about 900 s each, over the 10 CPU minutes a corner of
   R10), startup 46. Without the lost ss_cold deck the runs still need about 37 minutes on 8
   cores. Not met in this cut; the start from power-up added about 150 s to every calibration
   transient. The CI run of 67a858d, with no lost deck, took 56 minutes (3382 s) and 342 CPU
   minutes (cal 211, tone 72, startup 55): still not met.

   The long transients now run at reltol 1e-3 (commit 8b76d39; runs in the benches' comments):
   ``signoff sim ... cal --corner tt --samples 0`` on the extracted core took 745 s of transient
   at reltol 1e-4 and 0.5 ns, 676 s at 1e-4 and 1 ns, 429 s at 1e-3 and 0.5 ns, 401 s at 1e-3
   and 1 ns and 385 s at 1e-3 and 2 ns, all with code 27 and f0 14.8764 MHz; 1e-3 and 1 ns was
   taken, with the fallback of "Thirty mismatch samples" below. The clean-clone CI run of
   5e4bae5 then took 37.1 minutes in all (2224 s; spec group of firgmcal 2075 s) and 202 CPU
   minutes (cal 127, tone 41, startup 31), while one hand calibration run shared the machine for
   about 15 of those minutes. tone still took 600 to 654 CPU seconds a corner. signoff started
   the cal and tone runs first and the start-up decks last, so the start-up run of ff_cold (about
   460 s) ended the group.

   The tone window is now five periods from 0.3 us after the latest done, in place of six from
   0.4 us (commit c8876ed): ``signoff sim ... tone --corner ff_cold --samples 0`` took 470 s with
   the same gain (0.6874 dB) and hd3 -79.19 dBc against -79.37. reltol 1e-3 was also tried on the
   response decks (hand runs and ``signoff sim ... cal --corner ss_cold``): at tt the operating
   point took 32 s in place of 76 s, but at ss_cold the deck at code 32 fell to the transient
   operating point (420 s in place of 41 s) while the one at code 37 left it (55 s in place of
   412 s), and f0 moved by 1e-4 of its value, so the response decks keep reltol 1e-4.

   The clean-clone CI run of 68691e8, with nothing else on the machine, took 33.2 minutes in all
   (1991 s; spec group of firgmcal 1863 s) and 177 CPU minutes (cal 113, tone 32, startup 29);
   tone took 456 to 508 CPU seconds a corner, and no transient fell back. Met in that run, with
   1.8 minutes to spare. The clean-clone CI run of 5699b4b, with the same benches (the transient
   settings only restated as a named tuple) and again nothing else on the machine, gave the same
   figures but took 38.1 minutes (2285 s; spec group 2141 s) and 207 CPU minutes (cal 133, tone
   40, startup 31), tone 564 to 637 CPU seconds a corner. The CPU time of one run varies by about
   a fifth here, so the limit is not met with margin.

   In the CI run of 5699b4b the 24 response decks of the cal bench took 2517 CPU seconds of the 133
   CPU minutes of cal (29 to 418 s a deck), and a hand run of the tt deck at code 32 with the time printed after
   its op showed why: 52 s of operating point, then ac solved the operating point again before its
   12 s sweep. Outside tt gmin and source stepping ran and failed before the transient operating
   point. A response deck now runs ac alone under klu and keepopinfo, reads the iref diode from the
   operating point that ac keeps, and takes its operating point from 2 us of transient in 5 ns
   steps with no stepping before it (benches/testbench.py, AC_SOLVER). By hand on the decks of
   that run: 19.8 s at tt in place of 70 s, f0 0.002 MHz and gain 0.013 dB from the operating
   point of gmin stepping, at tt and ss_cold, with 10 ns and 1 ns steps giving the same response
   to every printed digit. At ff_cold 10 ns steps stopped with "timestep too small" while 5, 2 and
   1 ns gave one response (21, 35 and 56 s), so 5 ns was taken, and a deck stopped that way runs
   again with the old stepping first (op_fallbacks, tests/test_testbench.py). ``signoff sim
   signoff/firgmcal.toml cal --corner ss_cold`` and ``--corner ff_cold`` (``--samples 0``, tree of
   00aeab8 with this change) then took 18 and 24 s at ss_cold (42 and 418 s in the CI run) and 23
   and 19 s at ff_cold (92 and 57 s), with code 37 and 13, f0 15.237 and 14.739 MHz, Q 2.666 and
   3.275 and gain -0.894 and 0.772 dB, within 0.0012 MHz, 0.007 in Q and 0.018 dB of that CI run.

   Three more cuts were tried by hand on the decks of the same run and not taken. The clock started
   four periods before the reset release halved the 97 s spent before it at tt, but the replica's
   common mode stood 10 mV off at the release (0.333 V against 0.322 V). The tone transient with a
   2 ns step limit took 426 s at tt in place of 608 s, but the gain moved by 0.05 dB (-0.110
   against -0.060 dB) and hd3 by 1.5 dB, and 89% of its time is the models' load, spent on 3.8
   Newton iterations a time point, so the step limit is not what sets its length. The start-up
   deck with a 1 ns step limit took 397 s in place of 474 s, but read 24.84 mV against 24.78 mV
   with 25 mV allowed, and it has no fallback run.

   With the model, logic and flow benches and their faults added, the clean-clone CI run of
   11de3ae took 43.3 minutes (2599 s) and signed off both configurations as before (firgmcal
   SIGNOFF PASS, 21 of 21 rows; firgmcal_core open only on its 'tool:' row). The spec group of
   firgmcal took 2024 s, its faults 286 s (the model fault reruns the model bench, 134 to 192 s,
   at four corners), and firgmcal_core, run after it, about 250 s. The run folders' spans showed
   what ngspice's analysis time had hidden: the cmfb bench took 422 to 603 s a corner, not the 47
   to 60 s that its log reported, because each of its twelve ac analyses solved the operating
   point again with gmin stepping failing and source stepping after it, and only the last analysis
   is timed in the log. The comparator's thirty samples likewise took 15 minutes of run time, not
   0.35. benches/cpu_times.py now reports each run's span beside the analysis time.

   Two changes followed. The cmfb deck runs under klu, takes its operating point from a transient
   (optran) in place of the failing stepping, and alters the ac excitations in place (``signoff sim ... cmfb``: 184 s at tt,
   about 180 s at ss_hot and 259 s at ff_cold by hand, phase margins within 0.07 deg of the CI
   run). ngspice still solves the operating point before every ac, so the twelve solutions
   remain, each shorter. .ci/run also runs the two configurations side by side, each into its own log, so that
   the drawn core's checks no longer follow the whole circuit's.

   The clean-clone CI run of 27172c8 with both changes took 37.4 minutes (2241 s), with the same
   figures as the run of 11de3ae except the cmfb phase margins (within 0.07 deg): the spec group
   of firgmcal 1868 s in place of 2024 s, its faults 244 s, and firgmcal_core finished within the
   first seven minutes of the spec group. The cmfb runs took 216 to 269 s a corner. Not met: 2.4 minutes
   over the 35 minutes. What is left is ordered by the rows of the locked limits: the four
   start-up runs (456 to 504 s) start last, after the eight mismatch samples of cal, and end the
   group with half the cores idle; the fault of the model reruns the model bench two corners at a
   time (139 s at tt), of which three operating points of the transistor filter take most; and the
   eight mismatch samples of cal each run the ac at code 32 that only the corners' stretch row
   reads. None of these was changed in this cut.

   The clean-clone CI run of b663a2f, whose cmfb deck only drops its unused parameters and whose
   other changes move no figure (every printed figure equal to the run of 27172c8), took 34.6
   minutes (2076 s): spec group 1739 s, faults 306 s, run minutes 212 in place of 227. Met in that
   run by 24 s. Between two runs of the same benches the time moved by 2.8 minutes, so the 35
   minutes hold without margin, and the three items above remain the next cuts.

   The aim is 30 minutes. The CI run of acd5ab3, with the cal and tone transients on trapezoidal
   integration (Timestep stops in the StrongARM's regeneration, below), took 28.9 minutes
   (1734 s): spec group 1438 s, faults 264 s, run minutes 173 (cal 78, tone 27). Back at gear and
   reltol 1e-4 with a 0.5 ns step, the CI run of ff9a017 took 47.0 minutes (2822 s): spec group
   2515 s, faults 273 s, run minutes 312 (cal 174, tone 64). Not met.

Thirty mismatch samples
   ``make cal-mismatch`` at commit 8b76d39 (``signoff sim signoff/firgmcal.toml cal --corner tt
   --samples 30 -j 8``, extracted core, the other blocks schematic, seeds 1 to 30) gave a figure
   for 28 of the 30 samples, every one inside 14.25 to 15.75 MHz: 14.41 to 15.72 MHz, mean 14.83
   MHz, standard deviation 0.30 MHz (2.0%), codes 23 to 33 (mean 26.8, deviation 2.2 codes), with
   the nominal tt run at 14.88 MHz, code 27.
   Sample 12 read 15.72 MHz at code 33, 0.03 MHz inside the upper limit; sample 1 read the lowest,
   14.41 MHz at code 23. Which share of the spread comes from the comparator's offset and which
   from the replica's slices against the filter's was not measured apart.

   Two runs gave no figure, and each led to a change in the benches:

   - Sample 10 stopped at the bench's own check that its three runs saw one sample: the iref
     diode read 0.383302, 0.383302 and 0.383303 V against a tolerance of one microvolt, which is
     one count of the six digits that ngspice prints. The check now allows one count (1.5 uV) for
     all three runs; the 31 runs spread over 2.8 mV, the closest two 31 uV apart. The transient's
     tolerance was 0.1 mV before and is tighter now. Sample 10, run again with the changed check
     in a copy of its run folder (same header and extracted netlist, bench started by hand with
     the SIGNOFF variables set): 15.01 MHz, code 27.
   - Sample 19's calibration transient stopped with "timestep too small" at 865.7 ns, 2.8 ns after
     its first strobe, at reltol 1e-3 and a 1 ns step limit. The same deck ran through at reltol
     1e-4 with 1 ns (688 s) and at reltol 1e-3 with 0.5 ns (458 s), by hand. A cal or tone
     transient that stops on the step control now runs once more at reltol 1e-4 and 0.5 ns, the
     settings of every earlier run, and the bench prints transient_fallbacks;
     tests/test_testbench.py covers that path and how a run is judged. The start-up deck, which
     has no such fallback, keeps the 0.5 ns limit at reltol 1e-3. Sample 19, run again with the
     bench of commit 5e4bae5 in a copy of its run folder, stopped the same way and then ran
     through at the fallback settings: 15.10 MHz, code 29, transient_fallbacks = 1.

   With those two, all 30 samples lie inside: 14.41 to 15.72 MHz, mean 14.85 MHz, standard
   deviation 0.30 MHz, codes 23 to 33. Over the 30 samples f0 rises as chop_loss_pct falls
   (correlation -0.71, 0.10 MHz per percent; the figure spreads from -7.0% at sample 12, the
   highest f0, to +2.7%, against -1.5% in the nominal run). Under mismatch that figure mixes the
   charge lost at the chop edge with the change of slope that the replica's own offset makes when
   the chopper reverses it, so it is not a clean measure of the loss there; it was not traced
   further, and it is the first place to look for the spread. The precharge start error stayed
   within the 10 mV asked for (R3, R13) in 28 of the 30 samples; sample 12 read 11.9 mV and sample 19
   11.0 mV (its fallback run), against 5.1 mV in the nominal run.

Calibration under mismatch at the corners
   ``make cal-mismatch-corners`` (mismatch/firgmcal_mismatch.toml, twelve fixed-seed samples at each
   of ss_hot, ss_cold and ff_cold, extracted core, the other blocks schematic) was first run at
   commit 41b028a on the circuit of 48da7ab. Sample 12 left the limits at two corners: 16.15 MHz
   at code 45 at ss_cold, and code 63, the end stop, at 15.70 MHz at ss_hot. The other samples read
   14.33 to 15.70 MHz at ss_hot (codes 47 to 63), 15.10 to 15.71 MHz at ss_cold (codes 36 to 45)
   and 14.39 to 15.52 MHz at ff_cold (codes 11 to 17). Sample 10 at ff_cold stopped with "timestep
   too small" and was voided, and the ss_hot samples ran under the configuration's first version,
   whose rows had no corners of their own.

   The filter hardly moves in sample 12, so the error lies in the calibration path. Hand runs with
   a copy of the kit's mismatch library, in which one group of devices at a time draws its
   mismatch but does not apply it (so every other device keeps the same draw), found it in the
   comparator. At ss_hot sample 2 (14.33 MHz, code 47) the circuit with an ideal comparator gave
   15.06 MHz at code 55, the nominal result. Mismatch of the input pair alone also gave 15.06 MHz,
   and mismatch of every comparator device but the input pair gave 14.33 MHz. Without the
   mismatch of the reset devices (MR1 to MR4) it read 14.98 MHz, and without that of the NMOS
   latch also 14.98 MHz. The comparator tripped about 12.5 mV of replica step early, about 6 mV
   at the StrongARM's inputs, from the minimum-length resets against the NMOS latch. The comp
   bench reads an offset sigma of only 1.09 mV at ss_hot over the same twelve seeds (hand run of
   ``signoff sim``), and why it does not show this offset was not traced. At tt sample 12 the
   comparator's mismatch alone moved f0 by 1.6%, the core's by 1.3%, and that of bias, DAC and
   divider together by 0.3%. A systematic term adds at ss_cold, where node 1 carries 1.1% less
   capacitance than the replica's node (nodes deck, extracted core: 1884.5 fF against 1905.6 fF,
   with node 2 at 1901.8 fF) while they agree within 0.3% at tt.

   Three changes were tried, each in hand calibrations of the extracted core and then in the
   corner run:

   1. The replica's chopper swapped at a quarter and three quarters of the window on falling
      clock edges, with the output chopper behind two delay cells. The residual of the chop fell
      from 2.3% to 0.43% of f0 per 10 mV of offset inside the choppers (hand deck of one window,
      tt, code 30). Each swap lost charge, however, so the nominal corners moved up (15.75 MHz at
      tt, code 63 at ss_hot) and tt sample 12 read 16.26 MHz. It was not taken.
   2. The same chopper with pre and strobe through the output chopper's delay chain of four kit
      delay cells (about 1.2 ns at tt) and the precharge level moved to 0.30 V. The nominal
      corners came back to the single swap's figures and the residual was 0.37% per 10 mV. In the
      corner run, however, ss_hot sample 12 still ended at code 63, ss_cold samples 12 and 10
      read 15.81 and 15.757 MHz, and ff_cold sample 6 fell to 14.248 MHz, a new miss. Four of the
      36 transients stopped on the step control and were voided. startup_common_mode read 25.4 mV
      at tt, over its 25 mV. It was not taken.
   3. The comparator's resets lengthened from 0.13 um to 0.52 um at four times the width (MR1 and
      MR2 2 um, MR3 and MR4 1.2 um), which keeps their on-resistance and halves their mismatch.
      In hand calibrations ss_hot sample 2 moved from 14.33 MHz (code 47) to 14.80 MHz (code 52),
      ss_cold sample 12 from 16.15 to 15.93 MHz and tt sample 12 from 15.72 to 15.57 MHz. This
      change is in the design. The larger reset gates slow the StrongARM, and the ramp trip reads
      -0.754, -0.831, -0.721 and -0.677% at tt, ss_hot, ss_cold and ff_cold (``signoff sim
      signoff/firgmcal.toml comp --corner C --samples 0`` at 53f3bad), against -0.26 to -0.38%
      before. In the CI run of acd5ab3 the calibrated f0 reads 14.72, 14.99, 15.24 and 14.74 MHz
      at tt, ss_hot, ss_cold and ff_cold (codes 26, 54, 37 and 13), against 14.87, 15.08, 15.24 and
      14.74 MHz (codes 27, 55, 37 and 13) in the CI run of b663a2f, and the comparator's offset
      sigma over 30 samples at tt is 1.16 mV against 1.29 mV.

   ``make cal-mismatch-corners`` at commit acd5ab3, with the third change in, gave these figures
   (extracted core, the other blocks schematic):

   =======  ==================  ==========  ===========================================
   corner   f0 (MHz)            codes       outside
   =======  ==================  ==========  ===========================================
   ss_hot   14.48 to 15.70      47 to 63    sample 12 at code 63, the end stop
   ss_cold  15.05 to 15.93      36 to 43    sample 12 at 15.93 MHz (code 43)
   ff_cold  14.39 to 15.52      11 to 17    none of ten; samples 4 and 8 voided
   =======  ==================  ==========  ===========================================

   At ff_cold samples 4 and 8 stopped on the step control (next entry), and their runs again at
   reltol 1e-4 read 14.80 and 15.03 MHz. Sample 12 at ss_hot still needs more than the nine codes
   above the nominal code 54, and at ss_cold it calibrates 4.5% above the nominal 15.24 MHz. After
   three attempts both misses stand, listed in signoff/pending with these figures.

   Two findings of this work were not taken into the design. After each cleared bit the DAC
   passes through the lower code for one cycle, because the code takes the decision at one phase
   and the next trial bit is set at the following one (at tt the first bit steps 32, 0, 16). In
   the circuit of the second attempt, setting the next trial bit on the decision edge lowered
   startup_common_mode at tt from 25.4 to 14.9 mV (hand run). Node 1's capacitance against the
   replica's can only be matched in the layout.

Timestep stops in the StrongARM's regeneration
   At reltol 1e-3, calibration transients stopped now and then with "timestep too small" while
   the StrongARM regenerated slowly from a small input, about 3.8 ns after a strobe: tt sample 3
   in the CI run of 340580a (gear, 1 ns step), ss_cold samples 1, 7 and 10 of ``make
   cal-mismatch-corners`` at 55e7879 (gear, 0.5 ns), the nominal ss_cold run in the CI run of
   76120f2 (trapezoidal integration, 1 ns) and ff_cold samples 4 and 8 of ``make
   cal-mismatch-corners`` at acd5ab3 (trap, 1 ns, abstol 1e-10). signoff voids such a run even
   when the bench's second run at reltol 1e-4 completes. In hand runs of the stopped decks, a
   0.5 ns step, trap, 50 Newton iterations a step (itl4) and abstol 1e-10 each cured some decks
   and not others, and a smaller gmin cured none. Every stopped deck ran through at the
   configuration's gear and reltol 1e-4 with a 0.5 ns step, the settings of every run before
   e3ffc83, so the cal and tone transients run at those settings again, with a 0.25 ns step as
   the second run. That costs CI time (CI time, above).

Crossings of the ranges
   ``make crossings`` at commit 8b76d39 (crossings/firgmcal_crossings.toml, run once outside CI,
   extracted core, the other blocks schematic) gave SIGNOFF PASS with every row met. ss at 1.14 V
   and 0 C is the ss_cold corner of signoff/firgmcal.toml and was not repeated.

   ========================  ==============  ==============  ==============
   figure                    ff_hot_low      ss_bcs          ff_wcs
                             ff 1.14 V 85 C  ss 1.14 V 85 C  ff 1.26 V 0 C
                                             passives bcs    passives wcs
   ========================  ==============  ==============  ==============
   gm.gain_db                48.81           49.26           53.52
   cmfb.pm_deg               54.2            55.3            61.3
   dac.span                  3.74            3.72            3.76
   comp.trip_error_pct       0.37            0.28            0.46
   cal.f0_mhz                14.75           15.06           14.99
   cal.f0_uncal_mhz          15.64           14.55           16.07
   cal.code                  26              36              25
   cal.q                     3.40            3.34            2.70
   cal.gain_db               1.04            0.88            -0.76
   cal.power_mw              1.028           1.148           1.124
   cal.start_error_mv        6.7             5.1             4.9
   cal.chop_loss_pct         -2.29           -3.03           -1.68
   ========================  ==============  ==============  ==============

   The thinnest margins are the gain at ff_hot_low (48.81 dB against at least 48) and the
   comparator's trip at ff_wcs (0.46% against 0.5%). At ff_wcs six of the cmfb bench's twelve
   operating points failed gmin and source stepping and converged through ngspice's transient
   operating point, which signoff notes; the margin read there was not checked another way. The chop
   loss is largest at ss_bcs (3.0% of the step, 4.1% in its worst window), where the calibrated
   f0 still lands at 15.06 MHz.


Logic
-----

The sequencer is checked as RTL in Icarus by two testbenches, which benches/logic.py compiles with
``iverilog -g2012`` and runs with ``vvp``. It prints logic.failures from tb/cal_logic_tb.sv and
logic.reset_unknowns from tb/cal_logic_reset_tb.sv, and exits non-zero when a tool is missing or
fails, or when a summary line is missing, doubled, garbled or disagrees with the misses listed above
it. ``make logic`` runs the same bench outside signoff and leaves its logs in build/logic.

Self-checking testbench
   The replica step is proportional to the square root of the DAC current, 22 units plus the code
   as in the DAC, and is scaled so that it equals the 0.4 V reference at the target code. The
   comparator raises cmp 2 ns after the strobe when the step is above the reference plus its offset,
   so the bit under test must be cleared. The cases are listed below.

   ==============================================================  ==================================
   case                                                            expected
   ==============================================================  ==================================
   every target code 0 to 63, no offset                            that code
   targets halfway between codes (0.5 to 62.5)                     the code below
   an offset of half a step either side, at every target code      the neighbour, 0 and 63 at the ends
   200 targets and offsets (within 20 mV) drawn with a fixed seed  the highest code whose step is not
                                                                   above, from a scan of all 64 codes
   targets of -3 and 70, offsets of 0.2 V and -0.2 V               0 or 63, with range_err
   rst_n asserted 1 to 60 cycles into a search                     reset state, then code 45
   1000 cycles after done at codes 37, 0 and 63, cmp toggling      code, done and range_err held
   ==============================================================  ==================================

   Every search must raise done 52 cycles after rst_n rises, with six strobes 8 cycles apart. range_err
   must stay low until done and be set only at codes 0 and 63. At each strobe the bench also checks
   the integration window (sample low two cycles before pre falls, chop one cycle after it, the
   strobe two cycles after it and pre back half a cycle after the strobe), a steady DAC code through
   the window and a thermometer code that agrees with code. Under reset it checks code 32, pre and
   sample high and the other outputs low, both before and after a rising clock edge.

Reset test
   rst_n and cmp start unknown, and rst_n falls at 1 ns. Every output bit is sampled before the first
   clock edge, after a rising edge under reset, in each of the 80 cycles after release and around a
   second reset after done. cmp stays unknown until the first strobe of each search, so a read of it
   before a decision also shows as an unknown output.

Results
   ``signoff sim signoff/firgmcal.toml logic --corner tt --samples 0 -j 1 --out build/signoff/logic``,
   on the RTL of commit c5de77f (RTL simulation, no circuit is involved).

   ======================  ====================  ======
   figure                  checks or samples     result
   ======================  ====================  ======
   logic.failures          41536 checks          0
   logic.reset_unknowns    94 samples            0
   ======================  ====================  ======

   The fault cal_logic_cmp_sense keeps the bit under test when cmp is high. Applied with ``patch -p1``
   to a copy of the tree and run with the same command there, it gave logic.failures = 4017, so
   logic_bench fails. The fault has not yet been run by ``signoff run``.

Flow
----

cal_logic is taken through the stock OpenROAD-flow-scripts platform ihp-sg13g2 by flow/run.py
(``make flow``, or the flow bench of signoff/firgmcal.toml). The script runs the flow from Yosys
(read_slang) to the merged GDS in the run folder ($SIGNOFF_DIR, or build/flow by hand), then times
each corner alone in its own OpenROAD session on 6_final.odb, with that corner's Liberty, the
committed SDC, propagated clocks and the flow's RCX extraction (6_final.spef). The platform has one
set of RCX rules, so both corners are timed with the same parasitics. A session whose check_setup
reports anything fails the bench. Routing violations are the last count of the detailed router in
5_2_route.log, which must equal the number of entries in 5_route_drc.rpt.

=======================  ====================================================================
setting                  value
=======================  ====================================================================
SDC                      clk at 40 MHz (25 ns), 0.1 ns uncertainty, 0.2 ns clock transition,
                         derates of 0.95 early and 1.05 late on cell and net delays, inputs
                         driven by sg13g2_buf_1 with 5 ns maximum and 0 ns minimum delay,
                         outputs loaded with 5 fF and given the same delays
CORNERS                  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty
HOLD_SLACK_MARGIN        0.2 ns
DIE_AREA, CORE_AREA      150 um square, core from 20 to 130 um
CTS_CLUSTER_SIZE         8, with CTS_BUF_DISTANCE of 100 um
MAKE_TRACKS              0.48 um across and 0.42 um up on Metal1 to Metal5
FASTROUTE_TCL            layer adjustment 0.3 on Metal2 to Metal5
FILL_CELLS               sg13g2_fill_1 and sg13g2_fill_2, no decap cells
NUM_CORES                2
=======================  ====================================================================

Figures from ``signoff sim signoff/firgmcal.toml flow --corner tt --samples 0 -j 1 --out
build/signoff/flow`` at commit 162b402, on the routed database. ``make flow`` at the same commit
gave the same figures and a routed database with the same checksum.

=====================  ==========  ==========  ==========
figure                 slow        fast        worst
=====================  ==========  ==========  ==========
setup slack (ns)       6.4956      7.0259      6.4956
hold slack (ns)        0.6053      0.1960      0.1960
=====================  ==========  ==========  ==========

The routed logic has no detailed-routing violation (40, 14 and 9 in the first three iterations),
218 cells without fill and 3079 um2 of cell area (21 registers). The run took 66 s of wall time and
81 s of CPU time. The worst setup path is the recovery of rst_n at precharge_early, the register on
the falling edge, which has half a period less the input delay. The worst hold path is at the fast
corner, from bit_index[2] to code[4]. Not run on the routed logic: KLayout's DRC, LVS (the flow's
``make lvs`` fails as installed) and a gate-level simulation.

Thin hold margin at the fast corner
   With HOLD_SLACK_MARGIN of 0.1 ns the fast corner timed alone after routing gave 0.096 ns of hold
   slack on the loop of the done register, so the repair margin did not survive routing and
   extraction. At 0.2 ns the worst hold slack is 0.196 ns, for 28 more hold buffers (190 cells and
   2622 um2 before).

Routing on the platform's tracks
   With the platform's own tracks, its layer adjustment of 0.05, its CTS settings and its fill list
   (decap cells included), in a run by hand outside the project, global routing took 24 s and
   detailed routing 41 s (63 violations after the first iteration), against 6 s and 20 s here. Both
   ended with no violation. The cells' grid is kept because it halves the routing time. Decap cells
   stay out because they are known to break rule M1.b of the kit's DRC, which is not run on the
   routed logic here.

Model
-----

The Verilog-A slice (va/gm_slice.va, module gm_slice_va) stands for one gm_slice with its CMFB.
``make model`` compiles it with OpenVAF into build/va/gm_slice.osdi, and the decks load it with
``pre_osdi``. Its differential input v first passes one pole, which gives the slice's excess phase,
and its outputs then carry the differential current gm v - g3 v^3, half into each side. A
conductance 1/ro joins the two outputs, cin and cout go from each pin to ground, and a 1 mS
conductance from the outputs' mean to vcm holds the common mode in place of the CMFB. That hold
carries no differential current. Every parameter but vcm and gcm is an instance parameter, so one
deck can hold slices of different codes.

=========  ======================================================  ==============================
parameter  meaning                                                 found from
=========  ======================================================  ==============================
gm         differential output current per differential input      magnitude of Y21 at 15 MHz,
           volt                                                    outputs held by 1 F
tau        time constant of the pole                               phase of Y21 at 15 MHz
g3         third-order coefficient, current = gm v - g3 v^3        cubic least squares of a dc
                                                                   sweep over +-0.15 V
ro         resistance between the outputs                          Re Y22 at 1 MHz, input held
cin, cout  capacitance of each input and each output to ground     Im Y11 and Im Y22 at 15 MHz
vcm, gcm   common mode held at the outputs and the conductance     0.32 V and 1 mS
           that holds it
=========  ======================================================  ==============================

The model bench (benches/model.py, bench model of signoff/firgmcal.toml) sets the parameters
afresh in every run, from simulations at the run's own corner. Every slice figure comes from the
schematic slice. The transistor filter gives only the capacitance that no slice carries.

1. One schematic slice with its CMFB, the bias cell and the DAC is characterised at every eighth
   code from 0 to 56 and at 63. Its outputs are held by 1 F against AC sources and joined at dc by
   a 1 kH inductor, so an offset cannot rail them. Each figure gets a cubic fit against code; the
   fit of gm is within 0.17% of every characterised code at all four corners.
2. The filter is read from spice/filter.spice. Each gm_slice becomes a model slice with the same
   nodes, the CMFBs go, the output load becomes a slice's input capacitance, and the kit's lead
   resistors and MIM capacitors stay.
3. Two AC runs of the transistor filter at code 32 (firgmcal with the extracted core) drive
   0.5 A into node 1 and then into node 2 and give the per-side admittance matrix of the two nodes
   at 15 MHz. The same two runs of the model filter from step 2 give its own matrix. The
   difference of the imaginary parts of the diagonals is the capacitance of the wiring, the idle
   sampling networks and the rest of the output load, and each node of the model gets it (cx1,
   cx2). Conductances and cross terms of the transistor filter are not used.
4. The model filter's AC and the transistor filter's AC (as in the cal bench) are fitted at code
   32, and the bench prints f0_error_pct = 100 (f0 model / f0 transistor - 1).

Note that gm2 loads node 1 with its own quadrature current, so a lag of the drawn slice beyond the
schematic's still reaches cx1 as capacitance (about 10 fF per degree at tt, against 1786 fF on the
node). The bench prints slice_gm_drawn_ratio, the transistor filter's cross admittances per slice
over the characterised gm, as information only.

Runs of ``signoff sim signoff/firgmcal.toml model --corner C --samples 0 -j 1 --out
build/signoff/model2-C`` on the extracted core at commit f0b2b06 (CPU seconds are user and system
time of the signoff sim command):

=======  ========  ===========  ===========  =========  =========  ==========  =========  ====
corner   f0 error  f0 model     f0 trans.    Q model    Q trans.   drawn gm    cx1, cx2   CPU
         %         MHz          MHz                                ratio       fF         s
=======  ========  ===========  ===========  =========  =========  ==========  =========  ====
tt       -0.824    15.477       15.606       2.717      2.931      1.0082      387, 299   149
ss_hot   -0.681    12.686       12.773       2.691      2.889      1.0084      400, 309   107
ss_cold  -0.609    14.515       14.604       2.546      2.701      1.0065      396, 306   109
ff_cold  -1.004    18.136       18.320       2.834      3.101      1.0087      377, 290   114
=======  ========  ===========  ===========  =========  =========  ==========  =========  ====

No operating point fell back. At code 32 and tt the slice reads gm 58.2 uS, a lag of 1.7 deg, g3
22.9 uA/V^3, ro 20.5 Mohm, cin 21.2 fF and cout 60.3 fF. The model's f0 lies 0.6 to 1.0% low,
close to what the drawn gm ratio leaves (0.65 to 0.87%). That last part of the drawn slices'
extra gm was not traced. The fault model_output_current_doubled (tests/faults/) drives the whole
current into each output; in a scratch copy with the patch applied the model bench read
f0_error_pct = 98.37 at tt.

The first cut copied the transistors
   The first cut of the bench (commit ac7eca1) scaled the slices' gm by the transistor filter's
   own Gm3 and Gm4 cross admittances and gave each node the capacitance and conductance that made
   its diagonal admittance equal the transistors'. The model's f0 was then sqrt(Gm3 Gm4 / C1 C2)
   of the transistor filter, and model_f0 (0.03% at tt, -0.11 to 0.22% over the four corners)
   compared the transistor filter with itself. The row tested nothing of the model. The scaling
   and the node conductance are gone, and only the node capacitance beyond the model's own parts
   is taken from the extracted core (step 3). The first cut's own figure for a model that kept
   the schematic slice's gm read 2.4 to 2.9% below the transistor filter, outside the 2% of
   model_f0, which the next note explains.

Drawn input pairs stronger than the schematic's
   The core draws each input device as two halves in its common-centroid quad (2 x 1.49 um for
   pair A, 2 x 0.99 um for pair B), and the kit's model makes the narrow halves stronger. With
   one device of 2.98 um and one of 1.98 um in the schematic, the drawn slices had 2.5 to 2.8%
   more gm than the characterised one (cross admittances of the extracted core, 175.9 uS for three
   slices at tt against 57.1 uS per schematic slice). xschem/gm_slice.sch now draws each input
   device as its two halves, each with the extracted junction areas (0.5066 um2 and 3.66 um for a
   pair A half, 0.3366 um2 and 2.66 um for a pair B half). No other device of the slice is split in
   the core. The characterised gm at code 32 and tt rose from 57.1 to 58.2 uS, and the drawn gm
   ratio fell from 1.027 to 1.008. LVS of the core (``signoff run signoff/firgmcal_core.toml
   --only lvs -j 2 --out build/signoff/model2-lvs``) matches, 627 devices and 39 ports. gm_gain
   on the schematic slice reads 49.19 dB at ss_hot (``--out build/signoff/model2-gm``) and
   52.47 dB at tt (``--out build/signoff/model2-gm-tt``), against at least 48 dB. xschem/load.sch
   still draws the load's input pairs whole. It only serves LVS, which merges the halves.

Low Q of the model
   The real part of the slice's output admittance at 15 MHz is negative (-0.09 uS at code 32, tt),
   while at 1 MHz it gives ro of 20.5 Mohm. Without the fitted node conductance of the first cut,
   the model's Q is 6 to 9% below the transistors' at the four corners. The -0.09 uS is far too
   small to explain that, so the difference probably lies in the drawn slices' own phase, on which
   the lead resistors were sized. Q has no row of its own, and the cause was not traced.

Slice mismatch in the gm bench
   ``signoff sim signoff/firgmcal.toml gm --corner tt --samples 30 -j 1`` voided 15 of its 30
   samples: with its outputs open at dc, a slice's offset rails them and the bench's own gain check
   refuses the run. The slices' gm sigma of the model records therefore comes from the records'
   own deck of 24 slices on one bias, whose outputs are joined at dc.

Model records
-------------

``make records-model`` at commit f0b2b06 runs the three benches of records/firgmcal_model.toml
through ``signoff sim`` (run folders build/records/codes_C, build/records/linearity and
build/records/spread) and writes its tables into doc/records/. Each bench builds the model as the
model bench does, at its own corner, and then simulates only the model. The run took 11.7 minutes
and 13.7 CPU minutes, and every bench completed. The extra node capacitance is that of code 32 at
every code.

Code sweep
   model_codes_C.csv holds f0, Q and the gain at f0 of the model filter at each code 0 to 63. The
   code at which the model reaches 15 MHz lies 0.4 to 2.3 codes from the code that the transistor
   circuit calibrates to in the CI run of 68691e8. The model's f0 lies 0.6 to 1.0% below the
   transistors' (Model, above), so its code lies above the calibrated one except at ss_cold.

   =======  ===========  ============  ============  ================  ===========  ==============
   corner   f0 code 0    f0 code 63    Q             gain at f0        model code   calibrated
            MHz          MHz                         dB                at 15 MHz    code (CI)
   =======  ===========  ============  ============  ================  ===========  ==============
   tt       9.68         19.25         2.56 to 3.01  -1.39 to 0.02     28.7         27
   ss_hot   7.92         15.64         2.56 to 2.98  -1.38 to -0.03    55.4         55
   ss_cold  9.16         17.97         2.39 to 2.84  -1.93 to -0.42    35.8         37
   ff_cold  11.35        22.59         2.68 to 3.12  -1.07 to 0.26     15.3         13
   =======  ===========  ============  ============  ================  ===========  ==============

Linearity
   model_linearity_tt.csv holds the third harmonic of the model filter at code 29 (the model's code
   nearest 15 MHz at tt) for 15 MHz tones of 25 to 300 mVpp, each from 128 periods after 2 us of
   settling, at reltol 1e-6. HD3 rises by 11.8 to 13.1 dB for each doubling of the input, about the
   12 dB of a cubic term, from -108.9 dBc at 25 mVpp through -83.5 dBc at 100 mVpp to -65.1 dBc at
   300 mVpp, and the gain at f0 moves by 0.011 dB. The tone bench read -91.4 dBc at 100 mVpp on the
   transistors (CI run of 68691e8, code 27). The model is pessimistic there because its g3 is the
   least-squares cubic over +-0.15 V, where the slice's fifth-order term weighs in. A fit over
   +-0.05 V gave about half of that g3 at code 32 in the first cut (hand fit of the bench's dc sweep
   at tt), which would put HD3 at small amplitudes about 6 dB lower. That was not run.

Calibration spread
   model_spread_tt_sample_S.csv holds 200 draws (numpy seed 1) of the calibrated code and f0 in
   each of the two mismatch samples of the spread bench. The slices' gm sigma comes from 24 slices
   on one bias in the same sample, simulated at 15 MHz: 0.71% in sample 1 and 1.01% in sample 2.
   The first cut, whose schematic slice had its pairs whole, read 1.02 and 1.25% in the same
   samples. The gm bench was not used for it, because it voids half of its mismatch samples (Model,
   above). The comparator's offset has the sigma of 1.29 mV at the StrongARM's inputs from the CI
   run of 68691e8, referred to the replica's step through the sampling network's 0.6 and Vref.
   Each draw gives each of the eight filter slices and the three replica slices its own gm factor
   and the comparator its offset. The calibrated code is the first whose replica gm, the mean of
   its three slices, reaches the gm at which the nominal model lands on 15 MHz, moved by the
   offset. f0 is the fit of that draw's model filter at that code. The systematic terms of k (chop
   loss, precharge start, crossover kick, the comparator's aperture) are left out, so the threshold
   is the ideal one.

   ========  ==========  ========  ==============  =========  =======  ==============
   sample    slice gm    codes     f0 MHz          mean MHz   sd MHz   outside 14.25
             sigma                                                     to 15.75 MHz
   ========  ==========  ========  ==============  =========  =======  ==============
   1         0.71%       28 to 32  14.74 to 15.37  15.07      0.121    0 of 200
   2         1.01%       26 to 30  14.65 to 15.41  15.07      0.148    0 of 200
   ========  ==========  ========  ==============  =========  =======  ==============

   The mean lies 0.5% above 15 MHz, the share of a code step that the search leaves. The
   transistor circuit spread two to two and a half times as far over 30 samples (standard
   deviation 0.30 MHz in ``make cal-mismatch`` at 8b76d39), and there f0 followed the chop loss
   (correlation -0.71, Thirty mismatch samples, above), which the model does not have.

