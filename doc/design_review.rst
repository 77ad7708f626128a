Design review
=============

The plan of firgmcal was reviewed by reading before any circuit existed. Each finding below was worked
through as a concrete case at the worst corner, and the plan was changed as stated. No limit of the
specification was eased. The last column names the bench or run that shows the fix. Where that bench
prints a figure that no limit judges, the figure is only printed and is read from the bench's log.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the replica input left at k Vref during precharge, about 5 uA per side flowed through the
       NMOS-only precharge switches and the ladder at 1.14 V. The start point then moved by 11 to 19% of
       the step at ss_cold, and f0 calibrated to 12.8 to 14.5 MHz.
     - blocks f0_calibrated at ss_cold
     - The replica inputs sit at vcm while pre is high and move to the k Vref taps on the release edge.
     - cal prints start_error_mv, the replica differential at the first release against -Vref/2
   * - 2
     - The replica integrates a fixed 85 mV, so its own offset (about 6.6 mV for three slices) moves
       Gm/C by Vos/85 mV, about 8% of f0 per sigma.
     - blocks f0_mismatch
     - The replica is chopped. Its input and output connections swap at cycle 5, so its offset
       integrates to zero while the signal adds.
     - f0_mismatch (cal over eight fixed-seed samples)
   * - 3
     - pre returned only four periods after each strobe and never after done, so the replica integrated
       open loop into triode. Start-up and power would have been judged on a railed replica.
     - blocks startup_common_mode and an honest power_typical
     - pre rises on the falling edge after the strobe and stays high after done. startup samples the
       replica common mode at the strobes, when its CMFB is in control.
     - startup prints replica_strobe_mv and replica_done_mv; cal prints replica_cm_after_done_v
   * - 4
     - At vcm = 0.35 V tail A kept only 0.08 V at ss_cold, the NMOS stack needed 0.34 V at ss_hot
       against a 0.25 V replica trough, and a transmission gate at 0.52 V had almost no PMOS drive.
     - costs f0 margin at both slow corners
     - vcm is 0.32 V, the NMOS sinks and cascodes run at an inversion coefficient of 0.3 or less, the
       replica CMFB reference is the 0.42 V tap, the bench reference is 0.52 and 0.12 V, and the switches
       are NMOS-dominated (1.5 kohm at ss_cold).
     - gm prints the VDS - VDSsat margins of tail A, tail B and the NMOS cascode at every corner
   * - 5
     - The intrinsic gain met 54 dB only at the typical code. At code 63 and 85 C it fell to 46 to 48 dB.
     - blocks gm_gain
     - The slice is sized for 51 dB at code 63 at ss_hot, with long sinks, cascodes and sources.
     - gm_gain (gm, worst of codes 0 and 63, every corner)
   * - 6
     - The replica's large-signal Gm at 85 mV differs from its small-signal Gm by up to 11.6 times the
       slice HD3, and the cancelling width ratio moves with the inversion level, so f0 moved by 1.8 to
       3.7% away from the trim corner.
     - costs f0 margin
     - The width ratio of the two pairs is chosen for the least large-signal Gm error at 85 mV over the
       calibrated codes, with both pairs at an inversion coefficient of 4 or more.
     - gm prints gm_ls_error_pct at every corner
   * - 7
     - With both comparator pairs spread over 0.32 to 0.52 V, their overdrives differed by 0.2 V at
       ss_cold, the offset rose to 1.7 mV and the kickback difference put about 10 mV onto the replica.
     - costs comparator_offset and f0 margin
     - Both pairs sit at a 0.42 V common mode, each reference input sees a copy of the replica node
       (matched MIM behind 15 kohm), and each input device has at least 20 um2 of gate.
     - comparator_offset (comp, trip point by bisection with the circuit's source impedances)
   * - 8
     - A PMOS StrongARM resets both outputs low, which sets a NAND latch to an illegal state and erased
       every decision. A one-cycle strobe also raced the sample against the reset.
     - blocks cal_code and the f0 rows
     - The latch is a NOR SR latch, and the strobe stays high until the next rising edge samples it.
     - comp reads the latch after the strobe has fallen; cal
   * - 9
     - An output load of 0 to 70 fF, which the replica cannot see, moved f0 by up to 3.5%. At ff_cold the
       code is near 5, where half an LSB is 1.3% of Gm.
     - costs f0 and Q margin
     - The output carries a fixed on-chip load (one slice input on each side) and at most 10 fF beyond the
       port, and C2 is balanced against it.
     - cal at every corner with 10 fF on each output
   * - 10
     - The comparator's signal pair loads the replica node and not node 2, 5 to 10% of the node, and node 1
       carried 125 fF more than node 2.
     - costs f0 margin
     - Node 2 and node 1 each carry an idle comparator, and C2 is larger than C1 by the difference of the
       slice loads.
     - cal at every corner
   * - 11
     - The folding node holds 30 to 50 fF, so its pole lagged 1.2 to 1.75 deg per integrator at f0. At
       ff_cold Q rose by about 20%.
     - costs q_calibrated and gain_at_f0 margin
     - The folding pole is kept at 1 GHz or more, and a rppd lead resistor in series with each
       integrating capacitor cancels the rest.
     - gm prints gm_phase_deg; q_calibrated and gain_at_f0 at every corner
   * - 12
     - The tail line carries about 9.5 pF of gates on a 575 uS diode (16.5 ns), so two cycles settle a code
       step to only 5%.
     - costs f0 margin at the first bits
     - A bit takes eight cycles, four of them for settling, and done rises 52 cycles after reset.
     - cal_cycles; no separate settling deck exists yet
   * - 13
     - 30 minutes on 8 cores is the whole of a 2-core CI budget, and the circuit holds about 450 PSP
       devices rather than 300.
     - blocks CI on a small machine
     - Simulation is budgeted at 150 core-minutes, the comparator offset is found by bisection, and
       mismatch samples run at the typical corner only.
     - the CPU time of each bench from a whole signoff run, in the README

Review of the first whole run
-----------------------------

The first whole circuit was read from its CI run (schematic, four corners, eight mismatch samples)
as netlists, waveforms and figures, and the plan was revised. The revised plan was reviewed again
by reading. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator compared four inputs in one quad, and its trip moved 1.8 mV per mV of the
       replica's common mode, which itself moved 30 mV from bit to bit. ss_hot calibrated to
       12.24 MHz and five of eight mismatch samples fell outside at tt.
     - blocks f0_calibrated, f0_mismatch, main_corners
     - The comparison is made in the charge domain: Cs (two units) on each replica output and Cr (one
       unit) on each StrongARM input, so the trip is Vref by a capacitor ratio and the StrongARM sits
       at its own common mode.
     - comp prints the trip against Vref with the replica common mode at 0.38, 0.42 and 0.46 V
   * - R2
     - k had been raised from 0.2122 to 0.2495 at tt, which hid R1 and R3 there and moved the error
       to the other corners.
     - blocks f0_calibrated at three corners
     - Each systematic term is measured and itemised, and only their sum, at most 3% of k, goes into
       the ladder.
     - design notes, section on k; f0_calibrated at every corner
   * - R3
     - Slices isolated during precharge shared their drain charge with the caps at release and moved
       the start point by 30 mV.
     - blocks f0_calibrated at the slow corners
     - The slices stay on their caps with their inputs at vcm, from a precharge ladder of its own with
       equal source resistance on both sides.
     - cal prints start_error_mv and the drift of vcm, vrefp and the k taps at every release and strobe
   * - R4
     - After a supply ramp the replica's common mode settled about 1 us later than the reset release,
       and the output load sat 46 to 84 mV off.
     - blocks startup_common_mode
     - vbpc, the slow node, gets a start-up path, the vbn branch is widened so the sinks follow a code
       step, and rst_n is released 0.5 us after vdd settles.
     - startup_common_mode at every corner
   * - R5
     - Q read 3.36 and the gain at f0 1.02 dB at tt, from about 1 deg of phase left after the lead
       resistors.
     - costs q_calibrated and gain_at_f0
     - The lead resistors are sized on the extracted core from the response at code 32.
     - gm prints the phase of Gm at codes 0, 32 and 63; q_calibrated, gain_at_f0 and core_gain_at_f0
   * - R6
     - gm_gain had 1.6 dB of margin at ss_hot and the CM loop 3.9 deg at ff_cold, before any layout.
     - costs margin on the extracted core
     - The DAC's largest current is set by the corners' calibrated codes on the extracted core (unit
       iref/16 on a base of 22 units), and the CMFB steers 1.5 units of 5.5 rather than 2 of 5.5.
       The gain at code 63 at ss_hot reads 49.2 dB, under the 51 dB asked for (open, design notes,
       DAC range on the extracted core).
     - gm_gain and cmfb_phase_margin at every corner, cmfb on the core
   * - R7
     - The estimated wire loads sat inside the core's netlist, which LVS would refuse.
     - blocks the core's LVS
     - The wire loads sit at the core's ports, at the level above, only while the core is schematic.
     - lvs of firgmcal_core
   * - R8
     - Three leaves were label grids written by scripts, with no drawn connection.
     - costs review and reuse
     - Every leaf but the DAC is drawn in xschem with wires between its devices (gm_slice, cmfb, bias,
       comparator, divider, tgate, load, idle_plate and plate_reset); the DAC, a regular array, stays
       generated by xschem/dac.py beside it.
     - the schematics in xschem/
   * - R9
     - make main and make test did not install the Python packages they use.
     - costs the two-command set-up
     - make installs requirements.txt before it builds anything.
     - .ci/run on a clean clone with an empty HOME
   * - R10
     - The tone transient took 12 to 13 CPU-minutes a corner.
     - costs CI time
     - The transient ends five periods of the tone after a 0.3 us settling past the latest done,
       at reltol 1e-3 with a 1 ns largest step and the klu solver, and runs again at reltol 1e-4
       and 0.5 ns only if ngspice stops it with "timestep too small".
     - the CPU time of every bench from the whole run, in the README
   * - R11
     - A static preamplifier would lag the replica's 8 mV/ns ramp by 3 to 6 ns, so f0 would read 6 to
       14% high.
     - blocks f0_calibrated and f0_mismatch
     - The StrongARM decides directly on the top plates of the sampling network.
     - comp drives the sampling network with an 8 mV/ns ramp through the strobe
   * - R12
     - A PMOS pair on the 0.52 V output left 20 to 70 mV for its tail at 1.14 V.
     - blocks f0_calibrated at the slow corners
     - The StrongARM's inputs sit near 0.30 V, the reset level from the reference ladder.
     - comp prints the tail's VDS - VDSsat at every corner; comparator_offset over 30 samples
   * - R13
     - The precharge returned about 0.4 pC into the vcm and vrefp taps at every bit, which stood 6 to
       8 mV off at the next release.
     - costs f0 margin
     - The precharge has its own ladder, which shares no tap with vcm, the k taps or the reset level.
     - cal prints the drift of vcm, vrefp and the k taps
   * - R14
     - The output load was a whole slice with no capacitor on its outputs, and it sat 46 to 84 mV off.
     - blocks startup_common_mode
     - The load is the input pairs and tails of a slice on NMOS diodes, with no CMFB.
     - startup_common_mode; the node inventory
   * - R15
     - With the idle copies' top plates held at the reset level, nodes 1 and 2 would see the whole Cs
       while the replica sees Cs in series during its window, and f0 would calibrate about 4.5% high.
     - blocks f0_calibrated
     - The idle top plates hang on the reset level through a high-resistance holder and carry two
       dummy input devices.
     - the node inventory (benches/nodes.sp); cal at every corner

Calibration under mismatch at the corners
-----------------------------------------

Twelve fixed-seed samples were calibrated at ss_hot, ss_cold and ff_cold on the extracted core
(``make cal-mismatch-corners``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Sample 12 calibrated to 16.15 MHz at ss_cold and to code 63 at ss_hot. The comparator's
       minimum-length resets tripped it early.
     - blocks f0 at the slow corners
     - Resets 0.52 um long, four times the area.
     - make cal-mismatch-corners
