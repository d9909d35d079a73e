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

Raise en and cal_start together, with the reference running and vtune held at
0.6 V. The oscillator starts within 200 ns and its bias settles within 0.6 us, and
the search waits 16 reference cycles before its first window. While cal_done is
low your loop must hold vtune at 0.6 V. When cal_done rises, read cal_fail: low
means the code is set and the loop can take over.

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
     - enable, CMOS level; low powers every block down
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
     - tank, to the LO buffer (60 fF a side)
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
     - 60 fF a side on outp and outn; one kit inverter on div_out
     -
