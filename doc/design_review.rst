Design review findings
======================

The plan went through one review before any design work, and a second reading
of the plan and specification added four cases (R2-1 to R2-4). The first
landing was then read with its waveforms at every corner (R3-1 to R3-7), and
the changed plan of the second cut, with its new loop timing, gain plan,
stage 2 sink and a unit-current servo, was read once more by a reviewer who
had no part in it, with only the specification and the changed plan
(R3-A to R3-E). Each finding
below has the case that fails, its severity, what the design does about it and
the test or run that covers it. Where the covering test does not exist yet,
the table says so, and the item is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A diode-loaded stage 2 in strong inversion has a gain of -6.5 to -11,
       so the undershoot side of the VCO law is much steeper, the limit cycle
       below VREF races and ripple reaches 10 to 21 mV. A plain inverter as
       stage 1 gives 15 to 46 instead of about 10.
     - high
     - Stage 1 gain is set by Cin/Cf. Stage 2's pMOS and diode sit at the
       same inversion level. The VCO pair is AC-coupled and biased from a
       replica, so no DC level of the preamplifier reaches it.
     - preamp bench (gain, a2) and vco bench (sym10) at every corner; ripple
       and regulate rows of the loop bench.
   * - DR2
     - With the pair biased from an inverter near VIN/2 it leaves weak
       inversion at the fast corner, and f(50 mV)/f(0) falls to about 9.
     - high
     - Replica-referenced rest current through AC coupling.
     - vco_ratio row at every corner; vco bench prints f0_mhz.
   * - DR3
     - At 1 mA and the fast corner one LSB moves VREG by 60 to 100 mV with a
       200 ns output time constant, so the limit cycle races at f_max and costs
       more clocked current than 95 % efficiency allows.
     - high
     - Energy budget of 0.6 pJ per clock; I_u, G and f_max sized together at
       fast and 1 mA (doc/sizing.md).
     - efficiency_1ma row of the model, not built yet; the transistor loop run
       at 1 mA and fast is not built yet either.
   * - DR4
     - A VCO law taken from three points makes the model's droop wrong by 80 %
       or more.
     - high
     - The model sweeps the law at 40 points or more and interpolates in ln f.
     - model_droop row; the model is not built yet.
   * - DR5
     - Parking the whole VCO at code 0 blinds the loop, and a waking load
       droops by up to 460 mV.
     - medium
     - PARKP cuts only the Ip device and PARKN only the In device; the
       preamplifier keeps amplifying.
     - wake bench in the extra runs, wake_droop_mv. Still open and listed.
   * - DR6
     - An auto-zero pulse shorter than the reset loop's time constant leaves
       most of the error stored, and a pulse at the start of a droop adds its
       length to the reaction time.
     - medium
     - SW lasts at least five reset time constants at slow; the five-inversion
       auto-zero fires only on a decision of VREG above VREF; benches hold the
       reset through power-up.
     - preamp bench (tau_ns, sw_ns); the loop bench starts its ramp at an SW
       pulse (R2-2); the model's worst_droop_mv is not built yet.
   * - DR7
     - The first plan needed about 430 CPU-minutes of simulation in CI.
     - medium
     - CPU budgets per bench and a maximum time step of about 1 ns in long
       decks.
     - CI time and the slowest benches in the README.
   * - DR8
     - Nothing bounded the VCO's top rate, which reached 300 to 510 MHz at
       fast, past the controller's timing.
     - medium
     - The pair's drive is clamped so f_max stays under 250 MHz at every
       corner; the Schmitt trigger is current-starved.
     - vco bench, fmax_mhz at every corner; flow_setup row (flow not built
       yet); iq row.
   * - DR9
     - An ideal 5 mA sink drags VREG below ground during reset.
     - low
     - The load sink has compliance (no current below 0.2 V).
     - loop, iq and wake benches; startup row.
   * - DR10
     - Switching CLK_SEL while the loop runs can leave a runt clock phase.
     - low
     - CLK_SEL may change only while RST_N is low (datasheet port table).
     - Port rule in the README. No bench case switches CLK_SEL yet.
   * - R2-1
     - At fast and 1 mA the limit cycle runs 1,1,0,0 or longer, so five
       inversions on successive clocks never happen and the stored level
       leaks away.
     - high
     - The controller counts clocks since the last auto-zero, not since the
       last inversion. At 127 it raises AZ at the next decision of VREG above
       VREF, or at once if UP has not inverted since.
     - ctrl bench: limit cycles of period four and six, and long runs.
   * - R2-2
     - A load ramp that starts with an auto-zero pulse droops most, and a
       bench that ramps at an arbitrary phase can miss it.
     - medium
     - The loop bench starts its ramp at the first SW pulse after 5 us, at
       every corner, and at 7 us if none comes. The droop estimate in
       doc/sizing.md uses the resistance at the settled code.
     - loop bench (droop row), which prints ramp_on_sw. At 5 mA the limit
       cycle seldom gives five inversions in a row, so no pulse came in the
       window at any corner run so far and the ramp fell back to 7 us. The
       case is still open and listed.
   * - R2-3
     - A late comparator decision, racing the falling edge, can load a mix of
       code + 1 and code - 1 into the code register (128 becoming 0 or 254).
     - medium
     - The comparator decides at the falling edge of CLK, one flip-flop in the
       controller captures UP at the rising edge, and the code steps from it at
       the next falling edge. The loop delay grows by half a period.
     - ctrl bench (code steps from the captured decision); comp bench
       (tdec_ns).
   * - R2-4
     - A swapped trim bit or a reversed trim sign in the top level would not
       move any figure at trim 0000.
     - medium
     - Whole-regulator runs at trim codes 0001, 0010 and 1100 against the
       model's prediction.
     - Not built yet (listed as pending).
   * - R3-1
     - At fast and 5 mA the limit cycle ran 112 mV peak to peak at 46 MHz,
       and a steady 1 mA oscillated by 427 mV at tt. The code stepped one
       whole period after its decision, which makes a period-6 cycle of
       three LSB, and at 12 to 62 mV an LSB that cycle sits where the VCO
       law runs fast.
     - high
     - The comparator decides at the rising edge and the code latch moves at
       the falling edge, half a period later (period-2 cycle of one LSB). G is
       cut to about 6, which widens the slow band, so the cycle of one 12 mV
       LSB at fast stays within about 1.3 times the resting rate. R2-3's split
       code stays impossible because only one flip-flop samples
       UP, half a period after the decision, and the latch input depends only
       on that flip-flop and the stored code.
     - loop bench (regulate, startup, settle, ripple and ripple_corners at
       every corner; startup is still missed at fast by 0.5 mV, pending);
       loop1ma bench in the extra runs (regulate_1ma met, ripple_1ma missed
       at tt, pending); ctrl bench.
   * - R3-2
     - The droop had no margin (161 to 180 mV). The undershoot clock reached
       only 51 to 62 MHz, because stage 2 pulled VAN down through its
       collapsing diode, and the VCO stopped for the whole 118 to 174 ns SW
       pulse.
     - high
     - Stage 2 gets a constant sink beside its diode and about 4 uA, stage 1
       a tail of about 5 uA, and SW is cut to 55 to 95 ns, twice the reset
       loop's settling to 1 % at slow. The undershoot side now reaches 147 to
       181 MHz within about 50 to 85 ns.
     - vco bench prints the top rate and the time to reach it on each side;
       vco_undershoot_slew row; droop and droop_margin rows in the loop bench
       (ramp at a fixed time); ramp_on_sw and droop_on_sw rows in the loopsw
       bench of the extra runs (ramp at the rising edge of SW).
   * - R3-3
     - Waking from code 0 at zero load to 5 mA drooped 784 mV at tt.
     - high
     - See the wake_droop entry of the pending list for what is met.
     - wake bench in the extra runs, wake_droop_mv.
   * - R3-4
     - Benches with the VCO need a 0.1 ns step and CI needed about 190
       CPU-minutes. The cause is in ngspice 45's handling of OSDI devices
       after a rejected time step.
     - medium
     - Shorter vcomin and loop timelines, only the needed nodes saved, the
       1 mA run and the crossings in make targets, rshunt dropped.
     - CPU times in the README; bench_cpu on the pending list.
   * - R3-5
     - The trim step fell to 2.4 mV at slow, so the range of +-17 mV was short
       of four sigma of the offset.
     - medium
     - Mirrored trim units beside both input devices behind bit and sign
       switches raise the step at slow to 0.75 of tt (from 0.56), but the
       offset sigma rose to 8 to 9 mV with the rising-edge latch, so the range
       still misses four sigma at slow and tt. Not fixed; a step set by a
       resistor divider is the next attempt.
     - comp bench prints the range at every corner; comp_offset_sigma,
       comp_trim_step and comp_trim_range rows (two of them on the pending
       list).
   * - R3-6
     - The supply, reference, reset and trim harness was repeated in two
       benches.
     - low
     - benches/harness.sp, included by the loop, loop1ma, iq and wake
       benches.
     - those benches.
   * - R3-7
     - The vco bench printed an upper bound as a measured rate when a window
       had too few edges.
     - low
     - A window that cannot be measured leaves its figure unprinted.
     - vco bench; its rows fail on a missing figure.
   * - R3-A
     - A servo that holds the unit current across corners must run its series
       device near saturation at 0.32 V of dropout, so the array loses the
       triode self-regulation that carries the first part of a droop, and the
       code alone must follow the ramp.
     - high
     - Accepted. The servo was tried and dropped (doc/failures.md, power
       stage); the array stays a set of bare switches in triode.
     - loop bench at tt with the servo: 713 mV droop. Without it, the droop
       row at every corner.
   * - R3-B
     - With servoed units the output time constant is far longer than the
       half period, so the loop is a double integrator and the period-2 cycle
       cannot hold; the worked case grows to 77 mV in 12 clocks.
     - high
     - Removed with R3-A. With bare switches the output time constant is 14 to
       32 ns at 5 mA, well below the half period at the resting clock.
     - ripple and ripple_corners rows; loop1ma bench.
   * - R3-C
     - The VCO stops while SW is high, so a ramp that starts with the pulse
       sees no clock for 62 to 100 ns.
     - medium
     - SW is cut to what the reset loop needs at slow, and the loop bench
       starts its ramp at the rising edge of SW, the worst alignment.
     - ramp_on_sw and droop rows at every corner.
   * - R3-D
     - The gain plan bounds G alone. With G at 4.8 and stage 2 at 0.75 the VAN
       side gets only about 19 times at 50 mV at fast.
     - medium
     - The product of G and the magnitude of a2 is kept at 5.4 or more at every corner, and the
       vco_ratio row reads the lesser side.
     - preamp bench (gain, a2); vco_ratio row at every corner.
   * - R3-E
     - A lead zero well below the reset loop's crossover leaves a slow doublet,
       so a 100 ns pulse leaves about 5 % of the pre-reset error at slow.
     - low
     - The zero, where one is needed, is placed near crossover, and SW is
       sized from the measured settling at slow.
     - preamp bench (tau_ns, sw_ns); vco_min_sigma row.
   * - R4-1
     - At zero load the array's leakage lifts VREG at code 0 towards VIN, and
       stage 2 then draws 75 uA at tt.
     - high
     - Bleeder on VREG; stage 2's current capped.
     - iq bench from the code-0 operating point; iq, rest_level rows.
   * - R4-2
     - iq_ua holds VREG 1 mV above VREF, the bottom of the free zero-load
       cycle, where the front end draws least.
     - low
     - The results table names the held level; the free cycle's average is
       not measured.
     - iq bench; iq row.
