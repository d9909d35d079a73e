Design review
=============

The plan was read against the specification before any design work, and the
findings below were worked as concrete cases. R1 to R10 come from the first
reading, S1 and S2 from a second one, X1 to X7 from a review of the landed
schematic, Y1 to Y8 from a review of the drawn and signed-off design, and Z1 to
Z5 from a review of the amplitude-regulation plan. Each row names the run that
covers it and what that run showed, or says that none is built yet. Every
run uses the extracted core, bank and varactors and the schematic bias block and
divider. Runs named ``make ...`` write their output to ``doc/runs/``; bench names
without a run refer to the CI run of ``signoff/bullseyevco.toml`` (locked corners)
and ``signoff/crossings.toml`` (ff_hot_wcs, ss_cold_bcs, ff_hot_low) that the
README names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - ss_cold at 1.08 V: with both pairs DC cross-coupled the stack
       V_GS,n + V_SG,p reaches 1.0-1.2 V, the cascoded tail drops into triode and
       the loop gain falls below 1.
     - blocks start-up, swing, calibration and pushing at ss_cold
     - PMOS pair cross-coupled through cap_cmim (4.4 pF, about 9x its gate
       capacitance), gates biased through rppd from the vbp replica.
     - ``make r1-headroom`` at every corner and crossing, codes 0 and 15, the
       least V_DS - V_DSAT over the last 40 ns while oscillating: 39 mV on the
       tail switch and 43 mV on the tail cascode at ss_cold_bcs (3.37 mA),
       50 mV on the cascode at ff_hot_low, 60 mV and 176 mV at tt (3.11 mA).
       The startup bench at ss_cold reaches 0.8 Vpp in 62 ns.
     - met
   * - R2
     - Code 15 at ss_cold (843 MHz): the coil's Rp is 198 ohm, the tank with every
       loss 150-167 ohm, and a 2.5 mA tail less 25 % gives only 0.73-0.80 Vpp.
     - blocks swing and start-up at ss_cold
     - Tail 3.1 mA at tt and at least 2.4 mA at every corner (2.75 mA at
       ss_cold), reference within -20 % at ss_cold (-8 %).
     - startup bench at every corner and crossing, codes 0 and 15: at least
       1.27 Vpp at the locked corners and 1.08 Vpp at ff_hot_wcs, 1.25 Vpp
       for the worst of 10 mismatch seeds at tt. ``make r1-headroom``: tail
       3.11 mA at tt and 2.67 mA at ss_cold. ``make r3-tank``: the tank
       without the core loses 5.49-5.59 mS at code 15 (179-182 ohm), and the
       core_block row of ``signoff/vco_core.toml`` gives at least 17.77 mS
       (ff_hot_wcs), a loop gain of 3.2 at the rest point.
     - met
   * - R3
     - The kit moves capacitor types apart (gate -3.8 %, junction +8 %, MIM +10 %
       at ss), so the top step can exceed 10 MHz at ss_cold.
     - risks band_step_max at ss_cold
     - Fixed capacitance as NMOS drain junction (two 96 x 88 um combs in the
       bank) against the core's gate capacitance, LSB about 110 fF, code 0 near
       959 MHz at tt (see X1).
     - band bench at the locked corners and the three crossings of CI: steps
       4.30-8.12 MHz, the largest at ss_cold. ``make r3-tank``: at code 0 the
       tank holds 2.63 pF of gate, 3.49 pF of junction and 0.32 pF of MIM at
       tt, and 6.49, 6.49, 6.37, 6.56 and 6.34 pF in all at tt, ss_cold,
       ff_hot, ff_hot_wcs and ss_cold_bcs.
     - met
   * - R4
     - A second search without reset starts from the old code, because only reset
       loads 1000.
     - risks calibration in use
     - Every start loads 1000, latches high_side and drops cal_done.
     - tests/rtl/band_search_tb.sv: two searches without reset in both range
       orders, through cal_start and through a bare range change, random prior
       codes (make rtl-test).
     - fixed, passes
   * - R5
     - high_side not latched: a change mid-search judges later bits against the
       other target.
     - costs margin in use
     - high_side is latched at the start, and a change restarts the search.
     - tests/rtl/band_search_tb.sv: high_side toggled after each bit decision,
       both directions (make rtl-test).
     - fixed, passes
   * - R6
     - cal_fail cannot see a dead, frozen or free-running divided clock.
     - costs margin; a part would land on a wrong band silently
     - Counter cleared through the synchronised gate; cal_fail on a missing or
       stale acknowledgement, a count outside 280-460 (700-1150 MHz), or first
       two counts not moving 2 the expected way. In scratch runs of the divider
       bench with its input removed (not recorded) the divider free-ran at
       337-422 MHz at its output at every corner and crossing, far above the
       115 MHz that 460 counts stand for. ``make r6-divider``: divides 0.45 Vpp
       at 800 and 1050 MHz at every corner and crossing.
     - The logic bench (row logic_failures) runs a dead, a frozen and a
       free-running divided clock and ratios of 8 and 2 on the model fitted at
       each locked corner, each of which must end with code 1000 and both flags
       high: 0 failures in 186 searches. tests/rtl/band_search_fail_tb.sv
       (row search_flags) retries after each failure.
     - fixed, passes
   * - R7
     - Varactor gates settling through rppd behind a large coupling cap: a
       bit-3 window that opens too early sees code 8 10 MHz low.
     - risks calibration at ff_hot
     - Varactor bias rppd 2 kohm (45 ns), vbvar sink 100 uA, search waits 16
       reference cycles, benches raise cal_start with en.
     - calibration bench, cal_start with en, prints the four window counts:
       363, 371, 367 and 369 at ff_hot, high side, ending on code 4 at
       928.2 MHz (2.5 MHz off). A late start for comparison was not run.
     - met
   * - R8
     - A model fitted from bank, varactor and core alone leaves out the divider,
       the LO load and the wires (0.33 pF).
     - risks model_agreement
     - C_fix carries every tank load: the core and the divider input from their
       own runs, the bank at code 0, the LO load (``benches/lo_load.spice``) and
       the tank route (``vco_route`` in ``design/vco_osc.spice``), each taken by
       the fit through its own subcircuit.
     - The model bench prints each term at every locked corner. In the CI run of
       36293bf at ff_hot, code 0 and code 15: core 1.527 and 1.383 pF, divider
       0.061 and 0.060 pF, bank at code 0 3.531 and 3.544 pF, LO load 0.030 pF,
       wires 0.030 pF; at ss_cold: core 1.085 and 0.960 pF, divider 0.071 and
       0.069 pF, bank 3.824 and 3.833 pF. The model is within 0.35 % of the
       transistors at ff_hot, 0.53 % at ss_cold and 0.40 % at tt (row
       model_agreement, limit 0.8 %).
     - met
   * - R9
     - The varactor range was not tied to the ports: tuning down at code 15,
       ss_cold reaches only 25.7 MHz.
     - risks tuning_down
     - Range specified at the vco_var ports with swing: at least 0.78 pF one way
       and 0.70 pF the other.
     - ``make r9-varactor``, 0.6 V peak differential swing: +0.94 and
       -0.84 pF at tt, +1.00 and -0.86 pF at ss_cold, +0.90 and -0.78 pF at
       ff_hot. ``make corners``: at the five crossings, at least +0.82 pF
       (ff_hot_low) and -0.73 pF (ss_hot), and ``make corners-tuning`` gives
       tuning_up 34.3 MHz at ss_hot. vbvar follows the replica's threshold over
       the process (design notes, Varactor bias blind to the process).
     - met
   * - R10
     - A tuning sweep restarting from noise at each of its 48 points simulates
       14 us, and all benches about 180 us, against CI's 45 minutes.
     - risks CI time
     - One continuous transient a sweep (tune outer, code inner, 60 ns a code,
       250 ns after a tune step), a seeded noise burst instead of a running
       noise source, ``minutes`` set on the long benches.
     - ``make r10-timing``: 1 us of the whole circuit with d_cosim took 126 s
       of CPU at tt and 122 s at ss_cold, beside five other simulations. See
       X7 for CI.
     - met (X7)
   * - S1
     - A range change starts a search while the tune voltage sits off centre;
       the search then picks a code for the wrong tune voltage and lands up to
       21 MHz off.
     - risks calibration in use
     - cal_done low is the command to hold vtune at 0.6 V, and the 16-cycle wait
       after every start is the time the loop has to get there (stated in the
       README's port table).
     - The logic bench flips high_side in both directions with vtune starting
       at 0.2 V and at 1.0 V and returning to 0.6 V (0.15 us) while cal_done is
       low, on the model fitted at each locked corner, whose table holds the
       frequency at every tune voltage: every such search ends on the right
       code. A scratch copy without the 16-cycle wait still passed these cases,
       because a 0.15 us settling is short against a 1.6 us window, so they show
       the landing, not the wait.
     - fixed, passes
   * - S2
     - A new search does not clear cal_fail, and cal_done after a failure is
       undefined, so a good retry can read as failed.
     - risks calibration in use
     - Every start clears cal_fail with cal_done; every search, failed or not,
       ends with cal_done high and cal_fail valid.
     - tests/rtl/band_search_fail_tb.sv, a retry after each failure (row
       search_flags).
     - fixed, passes
   * - X1
     - ff, 1.32 V, 85 C with cap wcs: band 833-926 MHz; ss, 1.08 V, -40 C with
       cap bcs: 912-1008 MHz. Half the tank was MIM, whose corner is
       independent of the MOS corner.
     - misses band_top and band_bottom at the MIM crossings
     - The 3.4 pF MIM padding became NMOS drain junction, which moves against
       the core's gate capacitance; plan re-centred; the MIM crossings and ff at
       1.08 V are corners of ``signoff/crossings.toml`` in CI.
     - band bench: top 947.9-962.0 MHz and bottom 857.8-876.9 MHz over the
       locked corners and the three crossings, steps 4.30-8.12 MHz. ``make corners`` adds ss_hot and ff_cold: 942.7 and
       968.2 MHz, 847.6 and 886.0 MHz.
     - met
   * - X2
     - A code whose loop gain has fallen below one still gives about 27 clean
       cycles in the last 30 ns of its segment, and the frequency figures took
       them without a swing check.
     - a dying oscillator passes the band and tuning rows
     - A segment's frequency is taken only while its swing is at least 0.8 Vpp
       in both halves of the window and falls by no more than 2 % between them.
     - tests/test_post.py: a decaying sine (tests/cases/decaying_915mhz.data)
       and a stepped sweep with a decaying code must fail.
     - fixed, passes
   * - X3
     - ff at 1.08 V, 85 C: the tail cascode kept about 10 mV, and the vtail
       ripple could put it in triode every cycle.
     - risks pushing and swing at low supply
     - The least V_DS - V_DSAT over the last 40 ns is reported for both tail
       devices and the sink cascode. Cascodes at 0.13 um, master resistor
       2.0 kohm, vtail filter 9.2 pF.
     - ``make r1-headroom`` at every corner and crossing, codes 0 and 15: at
       least 39 mV (switch) and 43 mV (cascode) at ss_cold_bcs, 50 mV on the
       cascode at ff_hot_low. The pushing bench reads within 600 ns of enable,
       while the frequency still settles, so its figures are not the supply
       pushing. Settled, the pushing near 1.08 V at 85 C exceeds 25 MHz/V.
     - headroom met, pushing open
   * - X4
     - The divider's master load was 3 % longer only so that the simulator left
       its balanced state.
     - a product asymmetry for the simulator
     - Equal loads in the divider; the benches alone tip it with a 2 uA kick
       into one master node (benches/divider.sp, benches/harness.spice,
       benches/calibration_circuit.spice).
     - ``make r6-divider`` at every corner and crossing: divides at 0.45 and
       1.4 Vpp, 800 and 1050 MHz.
     - fixed
   * - X5
     - Trapezoidal steps read the frequency low, half of a band margin at the
       time.
     - hides numerical error in absolute figures
     - One 35 ps step limit for the oscillator benches, its error stated beside
       the absolute figures in the README.
     - ``make step-halving``: the band at tt reads 958.82 and 868.90 MHz at
       35 ps and 960.74 and 870.67 MHz at 17.5 ps, so 0.20 % higher; with the
       error in the square of the step, the 35 ps figures read about 0.27 %
       (2.6 MHz) low. The steps move by 0.02 MHz.
     - stated
   * - X6
     - Band search: a part with 3 MHz steps can be flagged as failed, a
       divided-by-8 clock passes, cal_start and high_side enter without a
       synchroniser, cal_start held through reset starts a search, and an
       out-of-reach target is not flagged.
     - risks calibration in use
     - Step check at 2 counts, from the smallest step and two counts of
       quantisation; count window 280-460; two-flop synchronisers on both
       inputs and a reset synchroniser for the clk_ref domain; a level high at
       reset release starts a search, as the port table states; cal_fail with
       the extreme code kept when the landing is more than 4 counts past the
       target (design notes, Band search).
     - The logic bench keeps a case for each: a part with 3 MHz steps at the
       worst quantisation, ratios of 8 and 2, a cal_start edge on a clk_ref
       edge, cal_start held through reset, and tables shifted past either end
       of the band. On the RTL before the repairs the same bench gave 24
       failures. The CI run of 36293bf lands on codes 8 and 5 at tt, as
       before, and on code 7 instead of 8 at ss_cold, low side, where code 8
       lies 0.4 MHz below the target and now counts 361 (README, Results).
     - fixed, passes
   * - X7
     - CI used about 325 CPU-minutes (50 min on 8 cores), past a 2-core
       machine's 120 minutes.
     - blocks CI
     - Fewer devices per simulated microsecond (bias 76 to 31 transistors,
       divider 52 to 28 and 11 resistors, bank switch-node resistors 30 to 8,
       kit cells only where a signal enters an analog block), fingers merged
       in the extracted netlists, holds sized to the measured settling, a 35 ps
       step limit, and the configurations signed off side by side.
     - ``.ci/run`` on clean clones, with the model, logic and flow benches and
       their faults: 26 min 59 s and 192.4 CPU-minutes for commit 36293bf,
       27 min 55 s and 199.3 for da829e3, 28 min 25 s and 199.7 for 814a713,
       all on 8 cores (ee1c787, before them: 19 min 41 s, 150.1); bench times
       in the README. On two other 8-core machines 56875ef took 46 min 30 s
       and 85 units of ``make r10-timing`` at tt on 85a3fc3 (about 165 minutes
       on 2 cores), and f4879b5 24 min 37 s and 119 units (about 87 minutes
       on 2 cores), against 65 units.
     - open (ci_time in ``signoff/pending``)
   * - Y1
     - The padding's displacement current returns through 1 um ties, a ring and
       two fingers up the drain, with no return resistance in the netlist; a
       few ohms there cut the swing below 0.8 Vpp at ff_hot_wcs.
     - blocks swing at the fast MIM crossing
     - Not built. The fix is a striped padding with a drawn return estimate.
     - none yet
     - open
   * - Y2
     - rfmode = 0 leaves out gate and channel resistance of the varactors and
       core pairs, so the tank's loss is underestimated.
     - risks swing at ss_cold, code 15
     - Not built. The fix is estimates beside each device.
     - none yet
     - open
   * - Y3
     - Off bank switches see about 1.66 V drain-gate at 1.32 V, code 0 (worked,
       not simulated).
     - oxide stress, lifetime
     - Not built. The fix is lower switch-node bias and a stress bench.
     - none yet
     - open
   * - Y4
     - Bias noise on vbvar frequency-modulates the tank, about -105 dBc/Hz at 1
       MHz (probe at tt), which the Leeson estimate leaves out.
     - misses the stretch phase noise
     - Not built. The fix is a filtered varactor bias and a total-noise row.
     - none yet
     - open
   * - Y5
     - Trims 000, 001 and 111 leave a tail device in triode at ss_cold_bcs
       (worked).
     - trim pins fail at slow corners
     - Not built. The fix is a trim-following cascode bias.
     - none yet
     - open
   * - Y6
     - bias_startup passes a dead reference with a glitch at enable.
     - a dead bias passes
     - Not built. The fix is a floor on the final tail current.
     - none yet
     - open
   * - Y7
     - The startup bench passes a decaying swing.
     - a dying oscillation passes
     - Not built. The fix is a two-half decay test.
     - none yet
     - open
   * - Y8
     - The band misses at the MOS skew corners (sf, fs) crossed with the passive
       corners (runs outside the project).
     - blocks band_top and band_bottom
     - Not built. The fix is fixed padding and bounding corners in CI.
     - none yet
     - open
   * - Z1
     - The amplitude search's peak detector reads the old peak after a cleared
       bit.
     - wrong trim code
     - For the amplitude regulation, which is not built.
     - none yet
     - open
   * - Z2
     - A 0.1 pF detector load moves band_top below 940 MHz at ss_hot.
     - blocks band_top
     - For the amplitude regulation, which is not built.
     - none yet
     - open
   * - Z3
     - A range change during the amplitude search lets cal_done rise during a
       new band search.
     - calibration off by about 20 MHz
     - For the amplitude regulation, which is not built.
     - none yet
     - open
   * - Z4
     - Both searches on transistors in the calibration runs exceed CI's budget.
     - CI time
     - For the amplitude regulation, which is not built.
     - none yet
     - open
   * - Z5
     - Trims 000, 001 and 111 lose tail headroom at ss_cold_bcs, as Y5.
     - trim pins fail at slow corners
     - For the amplitude regulation, which is not built.
     - none yet
     - open
