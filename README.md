# bullseyevco

bullseyevco is a 915 MHz LC voltage-controlled oscillator for the low-IF receiver
of a sensor-node chip on IHP SG13G2 (sg13_lv devices, 1.2 V). A counter-based
successive-approximation band search sets its 4-bit capacitor bank at start-up, so
a part needs no trim at test. After the search the oscillator sits within 15 MHz
of 904.3 MHz (low-side injection, `high_side` = 0) or 925.7 MHz (`high_side` = 1)
at 0.6 V tune, and the receiver's loop takes it from there.

```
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
```

## Results

Figures come from one `signoff run` on the schematic (transistors with junction
areas and the estimated wire loads in `design/vco_osc.spice`), commit caf4c8c,
2026-12-19. None comes from an extracted layout or from the model yet. Mismatch
rows take 10 fixed seeds at tt and give the worst sample.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| startup: enable to 0.8 Vpp, codes 0 and 15 | at most 200 ns | 16.1 | 22.6 | 13.7 |
| swing, codes 0 and 15 | at least 0.8 Vpp | 1.41 | 1.38 | 1.43 |
| swing_mismatch, 10 seeds | at least 0.8 Vpp | 1.38 | | |
| bias_startup: tail within 10 % | at most 100 ns | 50.6 | 65.9 | 38.2 |
| tuning_up, worst code | at least 28 MHz | 39.9 | 40.8 | 36.1 |
| tuning_down, worst code | at least 28 MHz | 38.8 | 39.8 | 40.8 |
| band_top, code 0 at 0.6 V | at least 940 MHz | 964.7 | 955.2 | 978.0 |
| band_bottom, code 15 at 0.6 V | at most 890 MHz | 870.3 | 855.4 | 887.1 |
| band_step_min | at least 3 MHz | 5.54 | 5.59 | 5.32 |
| band_step_max | at most 10 MHz | 7.45 | 8.39 | 6.94 |
| band_step_min_mismatch, 10 seeds | at least 3 MHz | 5.48 | | |
| band_step_max_mismatch, 10 seeds | at most 10 MHz | 7.48 | | |
| calibration_typical, low / high range | at most 15 MHz | 0.58 / 2.04 | | |
| calibration, low / high range | at most 15 MHz | 0.58 / 2.04 | 0.39 / 0.49 | 0.78 / 0.87 |
| pushing, code 8 at 0.6 V | at most 25 MHz/V | 16.0 | 18.4 | 14.7 |
| power, oscillating | at most 9 mW | 6.98 | | |
| model_agreement | at most 0.8 % | not built | | |
| phase_noise at 1 MHz, Leeson estimate (stretch) | at most -122 dBc/Hz | -129.0 | -130.0 | -127.9 |
| logic_failures, logic_cases, logic_reset | 0, at least 100, 0 | not built | | |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 ns, at most 0 | not built | | |
| search_flags (the project's own row) | 0 failed cases | 0 of 30 | | |

The phase-noise figure is an estimate by Leeson's formula, with the noise current
across the tank from .noise at the biased operating point, not a simulation of
phase noise. The bench reads frequency 0.16 % (1.5 MHz) low against a 5 ps step
limit, a bias shared by every code (see the design notes).

![Band at 0.6 V tune](doc/band.png)
![Tuning at ss_cold](doc/tuning_ss_cold.png)

The calibration lands on codes 9 and 6 at tt, 7 and 4 at ss_cold, and 12 and 8
at ff_hot (low and high range), after window counts that the calibration bench
prints as count_bit3 to count_bit0.

The plots are written by `scripts/plot_curves.py` (it needs matplotlib) from the
same run.

## Using the oscillator

The analog top is `design/vco_osc.spice`; the band search is `rtl/band_search.sv`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V |
| en | in | enable, CMOS level; low powers every block down |
| vtune | in | tune voltage, 0.2-1.0 V; the frequency falls as vtune rises |
| trim2, trim1, trim0 | in | tail current, (6 + trim) x 310 uA at tt; keep 100 |
| b3, b2, b1, b0 | in | bank code from the band search; a higher code is a lower frequency |
| outp, outn | out | tank, to the LO buffer (60 fF a side budgeted) |
| div_out | out | tank frequency divided by four, CMOS, to the band search's clk_div |

| Port of band_search | Direction | Function |
|---|---|---|
| clk_ref | in | 20 MHz reference |
| rst_n | in | asynchronous reset, active low: code 1000, cal_done and cal_fail low |
| cal_start | in | a rising edge starts a search; raise it with en |
| high_side | in | range, target count 362 (905.0 MHz) or 370 (925.0 MHz); a change after the first search restarts the search |
| clk_div | in | div_out |
| code[3:0] | out | to b3-b0 |
| cal_done | out | low while a search runs. While it is low the loop must hold vtune at 0.6 V, and it must get there within the search's first 16 reference cycles (0.8 us) |
| cal_fail | out | valid while cal_done is high; a new search clears it |

A search takes 168 reference cycles (8.4 us). It counts rising edges of clk_div
over 32 reference cycles for each bit and keeps a bit while the count is at least
the target, so it ends on the highest code whose frequency is still at or above
905.0 or 925.0 MHz. A search fails, and ends at once with code 1000 and both
flags high, when the divided clock does not acknowledge a window within 4 cycles,
when a count lies outside 64-480, or when the first two counts do not move by 4
in the direction of the code change.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim
(its `ivlng.so`), Icarus Verilog 13, Python 3.11 and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off; `SIGNOFF OPEN` means every miss is on the pending list in `signoff/pending`.

The main job, the calibration at typical for both ranges, prints the final codes
and frequencies:

    make calibrate

The tests (pytest, the band search's Icarus benches, then `signoff run` on
`signoff/bullseyevco.toml`):

    make test

Both commands install the Python packages into `build/venv` on first use.
`.ci/run` installs the system packages, checks for the tools above and runs
`make test`.
`make review-runs` and `make r10-timing` repeat the design-review runs in
`doc/runs/`.

## Run times

Wall time of each run in the `signoff run` above, with eight simulations sharing
the eight cores. Each sweep is one continuous transient.

| Bench | Simulated | Runs | Wall time a run |
|---|---|---|---|
| calibration | 8.75 us | 6 (3 corners, 2 ranges) | 34-38 min |
| tuning | 3.6 us | 3 | 14 min |
| band | 1.3 us | 13 (3 corners, 10 seeds) | 4.4-6.1 min |
| startup | 2 x 0.3 us | 13 | 2.5-2.9 min |
| pushing | 0.7 us | 3 | 2.0-2.6 min |
| bias_startup | 0.4 us | 3 | 1.7 min |
| power | 0.35 us | 1 | 1.2 min |
| phase_noise | 0.3 us and .noise | 3 | 1.0-1.2 min |

`make r10-timing` times 1 us of the whole circuit with the band search in
d_cosim: 5.2 min at tt and 7.2 min at ss_cold, while the machine ran eight other
simulations (`doc/runs/r10_timing.txt`). The whole `signoff run` took 58 min on
8 cores in the work tree, and `.ci/run` on a clean clone took 52 min (commit
addb01f), both over the 45-minute budget of CI. The six calibration runs are the long
pole, at about 190 transistors for 8.75 us each, and signoff starts them after
the benches of the rows listed before them.

## Status

What is not met or not built yet stands in `signoff/pending`, and `signoff run`
prints it. The layout of core, bank and varactors, the Verilog-A model, the
logic's model bench and flow, the planted faults and the ss_hot and ff_cold
sweep are not built yet. The design-review findings and their runs are in
`doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst`.
