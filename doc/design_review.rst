Design review
=============

The plan was read against the specification before any design work, and the
findings below were worked as concrete cases. R1 to R10 come from the first
reading, S1 and S2 from a second one. Each row names the run that covers it and
what that run showed on the schematic. Runs named ``make ...`` write their output
to ``doc/runs/``; bench names refer to ``signoff/bullseyevco.toml``.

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
       tail switch and 40 mV on the tail cascode at ss_cold_bcs (3.37 mA),
       47 mV on the cascode at ff_hot_low, 60 mV and 175 mV at tt (3.11 mA).
       The startup bench at ss_cold reaches 0.8 Vpp in 58 ns.
     - met
   * - R2
     - Code 15 at ss_cold (843 MHz): the coil's Rp is 198 ohm, the tank with every
       loss 150-167 ohm, and a 2.5 mA tail less 25 % gives only 0.73-0.80 Vpp.
     - blocks swing and start-up at ss_cold
     - Tail 3.1 mA at tt and at least 2.4 mA at every corner (2.75 mA at
       ss_cold), reference within -20 % at ss_cold (-8 %).
     - startup bench at every corner, codes 0 and 15, with its 10 mismatch
       seeds: 1.38 Vpp at ss_cold, 1.38 Vpp worst seed at tt. The phase_noise
       bench's .ac gives 151 ohm for the tank at code 8, ss_cold.
     - met
   * - R3
     - The kit moves capacitor types apart (gate -3.8 %, junction +8 %, MIM +10 %
       at ss), so the top step can exceed 10 MHz at ss_cold.
     - risks band_step_max at ss_cold
     - Tank padding in MIM, LSB 110 fF, code 0 placed near 964 MHz at tt so the
       band covers 890-940 MHz at both extremes.
     - band bench at every corner: steps 5.32-8.39 MHz, the largest 8.39 at
       ss_cold. ``make r3-tank``: the bank with its padding moves +9.7 % and
       -9.7 %, the core -6 % and +6 %, the whole tank at code 0 6.60, 6.84 and
       6.24 pF at tt, ss_cold and ff_hot.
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
       stale acknowledgement, a count outside 64-480, or first two counts not
       moving 4 the expected way. The divider free-runs at 337-422 MHz at its
       output (divider bench without input, every corner), above the 300 MHz
       that 480 counts stand for, so a dead tank gives an implausible count.
     - tests/rtl/band_search_fail_tb.sv (search_flags row). The logic bench
       around the model is not built yet.
     - logic fixed; model bench pending
   * - R7
     - Varactor gates settling through rppd behind a large coupling cap: a
       bit-3 window that opens too early sees code 8 10 MHz low.
     - risks calibration at ff_hot
     - Varactor bias rppd 2 kohm (45 ns), vbvar sink 100 uA, search waits 16
       reference cycles, benches raise cal_start with en.
     - calibration bench, cal_start with en, prints the four window counts:
       370, 362, 365, 369 at ff_hot, high side, ending on code 8 at 926.6 MHz
       (0.9 MHz off). A late start for comparison was not run.
     - met
   * - R8
     - A model fitted from bank, varactor and core alone leaves out the divider,
       the LO load and the wires (0.33 pF).
     - risks model_agreement
     - C_fix carries every tank load.
     - The model is not built yet; ``make r3-tank`` already reports the divider
       input, LO load and wire estimates.
     - pending
   * - R9
     - The varactor range was not tied to the ports: tuning down at code 15,
       ss_cold reaches only 25.7 MHz.
     - risks tuning_down
     - Range specified at the vco_var ports with swing: at least 0.78 pF one way
       and 0.70 pF the other.
     - ``make r9-varactor`` at ss_cold, 0.6 V peak differential swing: 0.774,
       1.610 and 2.482 pF at 0.2, 0.6 and 1.0 V, so +0.87 and -0.84 pF.
       Tuning bench at every corner.
     - met
   * - R10
     - A tuning sweep restarting from noise at each of its 48 points simulates
       14 us, and all benches about 180 us, against CI's 45 minutes.
     - risks CI time
     - One continuous transient a sweep (tune outer, code inner, 60 ns a code,
       250 ns after a tune step), a seeded noise burst instead of a running
       noise source, ``minutes`` set on the long benches.
     - ``make r10-timing``: 1 us of the whole circuit with d_cosim took 5.2 min
       at tt and 7.2 min at ss_cold on a loaded machine; .ci/run on a clean
       clone 52 min, bench times in the README.
     - open: over the 45-minute CI budget
   * - S1
     - A range change starts a search while the tune voltage sits off centre;
       the search then picks a code for the wrong tune voltage and lands up to
       21 MHz off.
     - risks calibration in use
     - cal_done low is the command to hold vtune at 0.6 V, and the 16-cycle wait
       after every start is the time the loop has to get there (stated in the
       README's port table).
     - Bench case that flips high_side with tune starting at 0.2 V and 1.0 V:
       not built, because each case simulates two searches (17 us).
     - open, listed
   * - S2
     - A new search does not clear cal_fail, and cal_done after a failure is
       undefined, so a good retry can read as failed.
     - risks calibration in use
     - Every start clears cal_fail with cal_done; every search, failed or not,
       ends with cal_done high and cal_fail valid.
     - tests/rtl/band_search_fail_tb.sv, a retry after each failure (row
       search_flags).
     - fixed, passes
