bullseyevco datasheet
=====================

bullseyevco is a 915 MHz LC voltage-controlled oscillator for the low-IF
receiver of a sensor-node chip on IHP SG13G2, built on sg13_lv devices at 1.2 V.
A complementary cross-coupled core drives a 4 nH tank whose 4-bit
capacitor bank is set at start-up by an on-chip successive-approximation band
search, so you need no trim at test. After the search the oscillator sits within
15 MHz of 904.3 MHz (low-side injection) or 925.7 MHz (high-side injection) at
0.6 V tune, and your PLL takes it from there over at least 28 MHz either way.

.. code-block:: text

                 vdd ─┬──────────────────────────────────────────────┐
    en, trim[2:0] ──► vco_tail  (reference + start-up, cascoded PMOS  │
                      │          tail, 3-bit trim, bias replicas)     │
                      ├─ vtail, vbp ─► vco_core (NMOS pair, PMOS pair │
                      │                 cross-coupled through MIM)    │
                      ├─ ibias_div ───────────────┐                   │
                      └─ vbvar ─────┐             │                   │
             outp ═══╤══════════════╪═════════╤═══╪═══════╤═══► LO to mixer buffer
                     │ coil_4n      │ vco_var │   │ vco_bank ◄── b[3:0]
             outn ═══╧══════════════╪═════════╧═══╪═══════╧═══►
                                    └─ vtune ◄── loop filter
      outp/outn ─► vco_div4 (AC-coupled CML ÷4 ring, to CMOS) ─► div_out ─┐
    ref_clk 20 MHz, rst_n, cal_start, high_side ─► band_search (SystemVerilog) ◄┘
                                                    └─► b[3:0], cal_done, cal_fail

How it works
------------

The tank is a 4 nH coil (Q of 10 at 915 MHz, outside the IP) with the core, a
binary-weighted bank of 15 MIM unit cells switched by NMOS, two PMOS
varactors AC-coupled through MIM, and the divider input. The fixed capacitance
is mostly gate and junction capacitance, balanced so that the band does not
slide with the MIM corner, which is independent of the MOS corner. A cascoded
PMOS tail sets the core current from a self-biased reference, and the same block
biases the varactor gates (vbvar) so that 0.6 V tune sits near the middle of the
varactor curve at every process corner.

A higher code switches in more capacitance, so code 0 is the highest frequency.
The divider (a four-latch CML ring) gives the tank frequency divided by four to
the band search, which counts its rising edges over 32 reference cycles for each
bit, from bit 3 down, and keeps a bit while the count is at least the target:
362 (905.0 MHz) for the low side and 370 (925.0 MHz) for the high side. One
count is 2.5 MHz. The search therefore ends on the highest code whose frequency
is still at or above the target.

Using it
--------

Raise en only once vdd is within 1.08-1.32 V. With en high while the supply
ramps, the bias can stay off for microseconds, and it does at ss, -40 C. Raise
cal_start with en, with the reference running and vtune held at 0.6 V. The
oscillator reaches its swing within 62 ns of en at every corner run, and the
search waits 16 reference cycles (0.8 us) for the bias and the loop to settle
before its first window. While cal_done is low your loop must hold vtune at
0.6 V. When cal_done rises, read cal_fail: low means the code is set and the
loop can take over.

Pulling high_side to the other range restarts the search from code 1000. A search
takes 166 reference cycles (8.3 us), and 37 cycles more when it ends on code 0000.

Ports
-----

.. list-table:: Oscillator (design/vco_osc.spice)
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08-1.32 V
   * - en
     - in
     - enable, CMOS level; low powers every block down. Raise en only once vdd is
       within 1.08-1.32 V. With en high while the supply ramps, the bias can stay
       off for microseconds, and it does at ss, -40 C
   * - vtune
     - in
     - tune voltage, 0.2-1.0 V; the frequency falls as vtune rises. Drive it
       through the loop filter's impedance (the benches use 1 kohm into 20 pF)
   * - trim2, trim1, trim0
     - in
     - tail current, (6 + trim) x 310 uA at tt; keep 100
   * - b3, b2, b1, b0
     - in
     - bank code from the band search
   * - outp, outn
     - out
     - tank, to the LO buffer. 60 fF a side, which the band figures need. A
       lighter load moves the band up, and with none, code 15 sits above 890 MHz
       at ff, -40 C
   * - div_out
     - out
     - tank frequency divided by four, CMOS, to the band search's clk_div

.. list-table:: Band search (rtl/band_search.sv)
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - 20 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low: code 1000, cal_done and cal_fail low.
       Released on the second clk_ref edge after it rises
   * - cal_start
     - in
     - asynchronous, through two flops. A rising edge starts a search, and so
       does a level high as reset is released. Hold it high for at least two
       reference cycles
   * - high_side
     - in
     - asynchronous, through two flops. Range, latched at each start; a change
       after the first search restarts the search
   * - clk_div
     - in
     - div_out
   * - code[3:0]
     - out
     - to b3-b0
   * - cal_done
     - out
     - low while a search runs
   * - cal_fail
     - out
     - valid while cal_done is high. With code 1000 it marks a failed search
       (no or a stale acknowledgement from the divided clock, a count outside
       280-460, or first two counts not moving the expected way). With code
       1111 or 0000 it marks a target out of reach by more than 10 MHz, and the
       code is left at the end of the band

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.08-1.32 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Process
     - sg13_lv tt, ss, ff; MIM, rppd and HBT each typ, bcs or wcs
     - the MOS and passive corners are independent
   * - Tune voltage
     - 0.2-1.0 V
     - 0.6 V during the search
   * - Reference
     - 20 MHz
     -
   * - Coil
     - 4 nH differential, 2.3 ohm series (Q = 10 at 915 MHz)
     - outside the IP
   * - Loads
     - 60 fF a side on outp and outn, which the band figures need. A lighter
       load moves the band up, and with none, code 15 sits above 890 MHz at ff,
       -40 C. One kit inverter on div_out
     -

Electrical characteristics
--------------------------

Typical is tt (1.2 V, 27 C). Minimum and maximum are taken over the locked
corners (tt; ss_cold: ss, 1.08 V, -40 C, passives wcs; ff_hot: ff, 1.32 V,
85 C, passives bcs) and the crossings that the ranges allow (ff_hot_wcs and
ss_cold_bcs: the MIM and resistor corners crossed against the MOS corner;
ff_hot_low: ff, 1.08 V, 85 C; ss_hot: ss, 1.32 V, 85 C; ff_cold: ff, 1.32 V,
-40 C), where the run covers them. The Source column names the run and the
view:

- CI: ``.ci/run`` on a clean clone of commit 36293bf, locked corners and the
  first three crossings. Transistors, with the core, bank and varactors
  extracted from their layout and the bias block and divider as schematics.
- corners: ``make corners`` and ``make corners-tuning`` on commit d41dd65, the
  five crossings, same view (``doc/runs/corners.txt`` and
  ``corners_tuning.txt``). The circuit has not changed since.
- model: the Verilog-A model, fitted at each corner from the same netlists;
  ``make model-sweep`` on commit 137d145 (``doc/runs/model_sweep.txt``).

Every oscillator run takes trapezoidal steps of at most 35 ps, which read
absolute frequencies about 0.27 % (2.6 MHz at 960 MHz) low (``make
step-halving``). The figures are as simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency, code 0
     - 0.6 V tune
     - 942.7
     - 957.8
     - 968.2
     - MHz
     - CI, corners
   * - Frequency, code 15
     - 0.6 V tune
     - 847.6
     - 868.1
     - 886.0
     - MHz
     - CI, corners
   * - Step between adjacent codes
     - 0.6 V tune
     - 4.30
     - 4.84-7.16
     - 8.12
     - MHz
     - CI, corners
   * - Step, with mismatch (10 seeds)
     - tt, 0.6 V tune
     - 4.79
     -
     - 7.26
     - MHz
     - CI
   * - Tuning above the 0.6 V frequency, worst code
     - 0.2 V tune
     - 34.3
     - 41.7
     - 45.5
     - MHz
     - CI, corners
   * - Tuning below the 0.6 V frequency, worst code
     - 1.0 V tune
     - 40.9
     - 46.3
     - 48.6
     - MHz
     - CI, corners
   * - Distance from 904.3 or 925.7 MHz after the search
     - 0.6 V tune, both ranges
     - 0.52
     - 2.76
     - 7.01
     - MHz
     - CI, locked corners only
   * - Search time
     - from the first clk_ref edge that sees cal_start
     -
     - 8.3
     - 10.15
     - us
     - RTL
   * - Start-up, enable to 0.8 Vpp
     - codes 0 and 15, default trim
     - 27.9
     - 48.8
     - 62.2
     - ns
     - CI, corners
   * - Swing at the divider input
     - codes 0 and 15, default trim
     - 1.08
     - 1.29
     - 1.47
     - Vpp
     - CI, corners
   * - Swing, with core mismatch (10 seeds)
     - tt
     - 1.25
     -
     -
     - Vpp
     - CI
   * - Bias start-up, tail within 10 %
     - from the zero-current state
     - 14.6
     - 45.7
     - 66.1
     - ns
     - CI, corners
   * - Supply pushing
     - code 8, 0.6 V, vdd +-25 mV
     - withdrawn
     - withdrawn
     - withdrawn
     - MHz/V
     - pushing bench, see below
   * - Supply pushing over 1.08-1.32 V
     - code 8, 0.6 V
     - 1.7
     - 4.2
     - 35.5
     - MHz/V
     - model
   * - Power, oscillating
     - tt, logic excluded
     -
     - 6.24
     -
     - mW
     - CI
   * - Phase noise at 1 MHz, Leeson estimate
     - codes 0 and 15
     -
     - -128.0
     - -127.1
     - dBc/Hz
     - CI, locked corners only
   * - Model against transistors, worst code
     - 0.6 V tune
     -
     - 0.40
     - 0.53
     - %
     - CI, model and transistors

The phase-noise figure is not a simulation of phase noise. It is Leeson's
formula with the tank's noise current from .noise at the biased operating point
and the simulated swing, because ngspice has no periodic noise analysis.

The pushing bench reads the frequency within 600 ns of enable, while it still
settles, so its figures are not the supply pushing and the row is withdrawn.
Settled, the pushing near 1.08 V at 85 C exceeds 25 MHz/V. The model's supply
pushing is a straight-line extrapolation from 50 mV about each corner's own
supply (see Model below).

The band search in the kit's standard cells closes timing at 270 MHz on clk_div
and 20 MHz on clk_ref, asynchronous to each other, with a 5 % derate: the CI run
gives 1.079 ns of setup slack and 0.060 ns of hold slack, worst of the slow and
fast corners, and no route violation.

Curves
------

.. figure:: band.png

   The band at 0.6 V tune at each locked corner (CI, transistors).

.. figure:: tuning_ss_cold.png

   Tuning at ss_cold for four codes (CI, transistors).

.. figure:: tuning_model_tt.png

   Tuning at tt over the supply range for four codes (model, ``make
   model-sweep``). The three supplies lie almost on one another.

.. figure:: calibration_tt.png

   The band search's window counts at tt against the two targets, for both
   ranges, and the landing: code 8 at 907.1 MHz and code 5 at 925.2 MHz (CI,
   transistors with the search in d_cosim).

.. figure:: startup_tt.png

   Start-up at tt from the seeded noise burst, codes 0 and 15 (CI,
   transistors).

.. figure:: model_agreement.png

   The model against the transistors at 0.6 V tune, every code and locked
   corner (CI).

.. figure:: layout_vco_core.png

   Core layout.

.. figure:: layout_vco_bank.png

   Bank layout, a common-centroid array of unit cells with dummies, above the
   fixed padding: two n+ combs, each in a ring of substrate ties with two tie
   fingers up it.

.. figure:: layout_vco_var.png

   Varactor layout.

Model
-----

``model/vco_tank.va`` is a behavioural view of the tank and core for your
system simulations. It takes the bank code as four logic-level voltages
(threshold vdd/2), vtune and vdd, and it oscillates by itself: the coil with its
loss, a capacitance C(code, vtune, vdd) = C_fix + sum of b_k C_k +
C_var(vtune, vdd), and a tanh core, i = -I_lim tanh(g_m v / I_lim). Each
capacitance and the current limit are held at the swings of code 0 and code 15
and followed with the model's own swing.

Its parameters are fitted at a corner from runs of the blocks themselves: the
core in its own oscillation, the bank, divider input and varactors under that
waveform, and the coil, route and LO load by AC. ``doc/runs/model_sweep.txt``
holds a fit at every corner and crossing. At 0.6 V tune the model lies within
0.53 % of the transistors at every locked corner, and it reads 0.25-0.53 % low,
partly because it takes the full 35 ps steps where the transistor runs take
shorter ones. Its supply terms are straight lines from 50 mV about the fit's
supply, and the swing it gives is the fundamental of the tank, not the
transistors' peak-to-peak value.

Reset and search behaviour
--------------------------

After reset the code is 1000 with cal_done and cal_fail low, and every output is
known with or without the clocks running (the Icarus reset test, row
logic_reset). A search that ends on 1111 raises cal_fail when its last window
counts more than 4 above the target, and one that ends on 0000 counts once more
at 0000 and raises cal_fail when that count lies more than 4 below the target.
Four counts are 10 MHz, the largest step, so a part that lands within a step of
its target is not flagged. A search fails, and ends at once with code 1000 and
both flags high, when the divided clock does not acknowledge a window within 4
cycles or is still acknowledging as a window opens, when a count lies outside
280-460 (700-1150 MHz, which a divider at a ratio of 8 or 2 or free-running
without input misses), or when the first two counts do not move by at least 2
in the direction of the code change.
