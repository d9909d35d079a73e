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

Every figure below comes from transistors. The core, the bank and the varactors
run as netlists extracted from their layout (Magic, capacitance only, each
device's fingers merged by `layout/merge_fingers.py`), with the tank bus's
resistance estimated from the drawn widths (0.2 ohm a side beside the coil). The
bias block and the divider run as schematics, and the coil is its lumped model.
The model rows compare the Verilog-A model, fitted from those same netlists, with
the transistors, and the logic rows come from Icarus and the routed band search.

The first table is the CI run (`.ci/run` on a clean clone of commit 36293bf,
2026-12-20): `signoff/bullseyevco.toml` at the locked corners and
`signoff/crossings.toml` at the MIM crossings and at ff, 1.08 V, 85 C. Mismatch
rows take 10 fixed seeds at tt and give the worst sample.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_wcs | ss_cold_bcs | ff_hot_low |
|---|---|---|---|---|---|---|---|
| startup: enable to 0.8 Vpp, codes 0 and 15 | at most 200 ns | 48.8 | 62.2 | 30.9 | 27.9 | 55.8 | 46.7 |
| swing, codes 0 and 15 | at least 0.8 Vpp | 1.29 | 1.29 | 1.27 | 1.08 | 1.47 | 1.22 |
| swing_mismatch, 10 seeds | at least 0.8 Vpp | 1.25 | | | | | |
| bias_startup: tail within 10 % | at most 100 ns | 45.7 | 62.5 | 51.4 | | | |
| tuning_up, worst code | at least 28 MHz | 41.7 | 43.2 | 38.1 | | | |
| tuning_down, worst code | at least 28 MHz | 46.3 | 48.6 | 45.0 | | | |
| band_top, code 0 at 0.6 V | at least 940 MHz | 957.8 | 962.0 | 951.0 | 957.3 | 956.0 | 947.9 |
| band_bottom, code 15 at 0.6 V | at most 890 MHz | 868.1 | 862.0 | 871.3 | 857.8 | 876.9 | 868.8 |
| band_step_min | at least 3 MHz | 4.84 | 5.39 | 4.31 | 5.32 | 4.33 | 4.30 |
| band_step_max | at most 10 MHz | 7.16 | 8.12 | 6.26 | 7.96 | 6.22 | 6.22 |
| band_step_min_mismatch, 10 seeds | at least 3 MHz | 4.79 | | | | | |
| band_step_max_mismatch, 10 seeds | at most 10 MHz | 7.26 | | | | | |
| calibration_typical, low / high range | at most 15 MHz | 2.76 / 0.52 | | | | | |
| calibration, low / high range | at most 15 MHz | 2.76 / 0.52 | 7.01 / 0.88 | 2.04 / 2.51 | | | |
| pushing, code 8 at 0.6 V | at most 25 MHz/V | withdrawn | withdrawn | withdrawn | withdrawn | withdrawn | withdrawn |
| power, oscillating | at most 9 mW | 6.24 | | | | | |
| model_agreement, worst code | at most 0.8 % | 0.40 | 0.53 | 0.35 | | | |
| model_tuning_up / model_tuning_down (the project's own) | at least 28 MHz | 44.0 / 47.1 | 46.7 / 48.9 | 40.3 / 44.3 | | | |
| phase_noise at 1 MHz, Leeson estimate (stretch) | at most -122 dBc/Hz | -128.0 | -129.1 | -127.1 | | | |
| logic_failures, logic_cases, logic_reset | 0, at least 100, 0 | 0, 186, 0 | | | | | |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 ns, at most 0 | 1.079, 0.060, 0 | | | | | |
| search_flags (the project's own row) | 0 failed cases | 0 | | | | | |

The pushing figures of both tables are withdrawn. The pushing bench reads the
frequency within 600 ns of enable, while it still settles, so these figures are
not the supply pushing. Settled, the pushing near 1.08 V at 85 C exceeds
25 MHz/V.

The calibration lands on codes 8 and 5 at tt, 7 and 5 at ss_cold and 8 and 4
at ff_hot (low and high range), after the window counts that the calibration
bench prints as count_bit3 to count_bit0. At ss_cold, code 8 sits at 904.6 MHz,
0.4 MHz below the low-side target of 905.0 MHz, so its window counts 361 or 362
by the phase of the divided clock against the window. Earlier runs counted 362
and kept it; since the inputs pass synchronisers the window opens two reference
cycles later, the count is 361, and the search ends on code 7 at 911.3 MHz, 7.0
MHz from 904.3 MHz. Both are correct ends.

The logic rows run once, in Icarus on the model fitted at each locked corner and
through the kit's OpenROAD flow, and the flow's worst setup path is the clk_div
counter at the slow corner, its worst hold path a synchroniser stage at the fast
one. Both planted faults of the configuration were caught: the counter that
drops each window's first edge (logic_failures) and the V0 tap drawn a tenth as
long (model_tuning_down, 8 MHz at tt in a scratch run).

The second table holds the rows that CI does not run at the crossings, from
`make corners` and `make corners-tuning` on commit d41dd65 (`doc/runs/`), with
ss at 1.32 V, 85 C (ss_hot) and ff at 1.32 V, -40 C (ff_cold) beside them.

| Row | Limit | ff_hot_wcs | ss_cold_bcs | ff_hot_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| bias_startup | at most 100 ns | 14.6 | 53.3 | 66.1 | 45.3 | 33.3 |
| tuning_up, worst code | at least 28 MHz | 44.1 | 39.7 | 44.5 | 34.3 | 45.5 |
| tuning_down, worst code | at least 28 MHz | 44.6 | 47.1 | 40.9 | 45.3 | 47.8 |
| startup / swing | 200 ns / 0.8 Vpp | | | | 45.4 / 1.31 | 34.0 / 1.31 |
| band_top / band_bottom | 940 / 890 MHz | | | | 942.7 / 847.6 | 968.2 / 886.0 |
| band_step_min / band_step_max | 3 / 10 MHz | | | | 5.11 / 7.68 | 4.43 / 6.58 |
| pushing | at most 25 MHz/V | | | | withdrawn | withdrawn |

band_top at ss_hot and band_bottom at ff_cold have the least room, because the
varactor bias that centres the tuning range there also sets the varactor's
capacitance at 0.6 V (see `doc/design_notes.rst`, Varactor bias blind to the
process).

Every oscillator bench runs trapezoidal steps of at most 35 ps, which read the
frequency about 0.27 % (2.6 MHz at 960 MHz) low: halving the step raised the
band at tt by 0.20 % (`make step-halving`), and the error goes with the square of
the step. The figures above are as simulated. The steps between codes move by
0.02 MHz.

The phase-noise figure is an estimate by Leeson's formula, with the noise current
across the tank from .noise at the biased operating point, not a simulation of
phase noise.

![Band at 0.6 V tune](doc/band.png)
![Tuning at ss_cold](doc/tuning_ss_cold.png)
![Model against transistors](doc/model_agreement.png)

The plots are written by `scripts/plot_curves.py` (it needs matplotlib) from the
CI run above, where the core, bank and varactors were extracted, and from the
model sweep's table. The datasheet, `doc/datasheet.rst`, holds the rest.

![Core layout](doc/layout_vco_core.png)
![Bank layout](doc/layout_vco_bank.png)
![Varactor layout](doc/layout_vco_var.png)

The layout pictures are drawn by `make layout-pictures`.

## Using the oscillator

The analog top is `design/vco_osc.spice`; the band search is `rtl/band_search.sv`.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V |
| en | in | enable, CMOS level; low powers every block down. Raise en only once vdd is within 1.08-1.32 V. With en high while the supply ramps, the bias can stay off for microseconds, and it does at ss, -40 C |
| vtune | in | tune voltage, 0.2-1.0 V; the frequency falls as vtune rises |
| trim2, trim1, trim0 | in | tail current, (6 + trim) x 310 uA at tt; keep 100 |
| b3, b2, b1, b0 | in | bank code from the band search; a higher code is a lower frequency |
| outp, outn | out | tank, to the LO buffer. 60 fF a side, which the band figures need. A lighter load moves the band up, and with none, code 15 sits above 890 MHz at ff, -40 C |
| div_out | out | tank frequency divided by four, CMOS, to the band search's clk_div |

| Port of band_search | Direction | Function |
|---|---|---|
| clk_ref | in | 20 MHz reference |
| rst_n | in | asynchronous reset, active low, to code 1000 with cal_done and cal_fail low. It takes effect at once and is released on the second clk_ref edge after it rises |
| cal_start | in | asynchronous, through two flops. A rising edge starts a search, and so does a level high as reset is released, so cal_start can be raised with en or tied to a power-on signal. A power-on signal that drives en as well must rise after the supply is in range. cal_start must stay high for at least two reference cycles, and a pulse that ends before reset is released is not seen |
| high_side | in | asynchronous, through two flops. Range, target count 362 (905.0 MHz) or 370 (925.0 MHz), latched at each start. A change after the first search restarts the search |
| clk_div | in | div_out |
| code[3:0] | out | to b3-b0 |
| cal_done | out | falls on the third clk_ref edge after a cal_start edge or a range change and stays low while the search runs. While it is low the loop must hold vtune at 0.6 V, and it must get there within the search's first 16 reference cycles (0.8 us) |
| cal_fail | out | valid while cal_done is high, cleared by a new search. With code 1000 it marks a failed search. With code 1111 or 0000 it marks a target out of reach, and the code is left in place as the closest the bank gets |

A search takes 166 reference cycles (8.3 us) from the first clk_ref edge that
sees cal_start high, and 37 more when it ends on 0000. After a 16-cycle wait it
counts rising edges of clk_div over 32 reference cycles for each bit, from bit 3
down, and keeps a bit while the count is at least the target. It therefore ends
on the highest code whose frequency is still at or above 905.0 or 925.0 MHz. The
window is asynchronous to clk_div, so a code less than one count (2.5 MHz) below
the target may also be kept.

A search that keeps every bit raises cal_fail when its last window, at 1111,
counts more than 4 above the target. A search that clears every bit counts once
more at 0000 and raises cal_fail when that count lies more than 4 below the
target. Four counts are 10 MHz, the largest step, so a part that lands within a
step of the target is not flagged.

A search fails, and ends at once with code 1000 and both flags high, in these
cases:

- The divided clock does not acknowledge a window within 4 cycles, or the
  acknowledgement is still high as a window opens.
- A count lies outside 280-460 (700-1150 MHz). A divided clock at a ratio of 8
  or 2 and a divider free-running without input fall outside it.
- The first two counts do not move by at least 2 in the direction of the code
  change. On a part whose steps are at least 3 MHz they move by 4.8 counts or
  more.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE d_cosim
(its `ivlng.so`), OpenVAF, Icarus Verilog 13, KLayout, Magic, Netgen, OpenROAD
with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means every miss is on the pending
list in `signoff/pending`.

The main job, the calibration at typical for both ranges, draws and extracts the
layout first, then runs the whole circuit with the band search in d_cosim and
prints each window count as the search takes it, with the simulated time of the
decision and the seconds since the start, and at the end the final codes and
frequencies. It took 16 minutes (957 s, the two runs side by side, beside other
simulations) on the project's 8-core machine:

    make calibrate

The tests (pytest, the band search's Icarus benches, the latch-up spacing of
the drawn blocks, then `signoff run` on the five configurations side by side,
each to its log in `build/logs/`):

    make test

Both commands install the Python packages into `build/venv` on first use.
`.ci/run` installs the system packages, checks for the tools above and runs
`make test`.

The drawn blocks are built, never committed. `make layout` draws the core, bank
and varactors with the kit's PCells into `build/layout/`, and `make extracted`
extracts them through `signoff extract` and merges each device's fingers into
`build/merged/`. The configurations `signoff/vco_core.toml`, `vco_bank.toml` and
`vco_var.toml` run DRC, LVS and one row on each drawn block, and the bank's two
planted faults (a layout short and a bit built from three units) must be caught.

`make latchup` measures how far each part of N+ Activ outside NWell lies from
a substrate tie in the drawn blocks, against the kit's 20 um: the core's worst is
11.20 um and the bank's 16.66 um, and the varactors have no N+ outside NWell
(`make latchup` on the layouts drawn from commit f4879b5's layout/draw.py, whose
drawing has not changed since). Sign-off's DRC runs the kit's
LU.b, which flags an N+ shape only when no part of it comes within 20 um, so
this check stands in for it (`signoff/pending`, latchup_each_part). Its tests
include a copy of the bank drawn without the padding's tie fingers, which it
must fail.

### The model

`model/vco_tank.va` is the tank and core in Verilog-A, compiled by OpenVAF at
every run: the coil with its series loss, C(code, vtune, vdd) = C_fix +
sum of b_k C_k + C_var(vtune, vdd), and a core whose negative conductance is
limited by the tail current, i = -I_lim tanh(g_m v / I_lim). Each capacitance,
loss and current limit is held at two swings (the oscillation at code 0 and at
code 15), and the model moves between them with its own swing. The varactor is
a tanh in vtune, shifted by the supply through vbvar, and the fixed part moves
with the supply by its own slope.

`python3 -m bullseyevco.model` fits it at a corner from runs of the blocks that
it makes itself through the sign-off header and netlist:

1. The coil, the tank route and the LO load by AC, and vbvar against the supply.
2. The core in its own oscillation, in the coil with an ideal capacitor and
   resistor in place of the bank and varactors, at the capacitance of code 0,
   of code 15, and of code 15 at a supply 50 mV higher. The core's capacitance
   and conductance come from its current against the tank voltage.
3. The bank (eight codes, a balanced set) and the divider input, driven by the
   waveform of step 2, harmonics and mean level included.
4. The varactors at tune 0.2 to 1.0 V, driven the same way, each through the
   loop filter.

C_fix is the core, the divider input, the bank at code 0, the LO load and the
tank route. The bench `model` (every locked corner) then runs the model at the
16 codes and 9 tune voltages and the transistor band bench in the same run, and
prints the model's worst error against the transistors at 0.6 V, each C_fix
term, and the model's band and tuning. Both run with the benches' 35 ps step
limit. `make model-sweep` runs the model over the 16 codes, 0.2-1.0 V tune and
1.08, 1.2 and 1.32 V at every corner and crossing into
`doc/runs/model_sweep.txt`, and its table into `doc/runs/model_sweep_table.txt`.

The model's supply terms are straight lines from 50 mV steps about the corner's
own supply, so over the whole 1.08-1.32 V range they are an extrapolation. Its
pushing at tt is 4.2 MHz/V over that range (`make model-sweep`).

### The logic bench

The bench `logic` fits the model at each locked corner, writes its table of
frequency against code and tune (lines of `code vtune_v f_mhz`), and judges
complete band searches in Icarus against a behavioural oscillator that reads
those tables. Each corner runs 62 searches: from reset, back to back with seeded
prior codes, with high_side changed after each bit decision, restarted, landing
just above the target, started on a clk_ref edge or through reset, after a range
change with vtune at 0.2 or 1.0 V returning to 0.6 V while cal_done is low, with
the target out of reach, on a part with 3 MHz steps at the worst quantisation,
and with a dead, frozen or wrongly divided clock. A search is correct when it
ends on the highest code whose frequency at 0.6 V is at or above its target (or
on the next one, less than a count below it), and a broken divided clock must end
with code 1000 and both flags high. The bench also runs the reset testbench, and
it stops with an error when a table is missing or garbled or when a simulation or
a summary line is missing.

| Figure | Meaning | Limit |
|---|---|---|
| failures | searches and reset checks that ended on a wrong code or wrong flags | 0 |
| cases | complete searches judged | at least 100 |
| reset_unknowns | unknown or high-impedance output bits after reset, with and without clocks | 0 |

`make logic` runs the bench through `signoff sim`. `make logic-synthetic` runs
the searches alone on three synthetic tables in `tests/cases/`
(`tests/cases/synthetic_tables.py` writes them) in about 10 s, and you can give
your own tables:

    python3 -m bullseyevco.logicbench --folder build/logic --table tt=PATH --table ss_cold=PATH

With the planted fault in `tests/faults/band_search_count_short.patch`, which
drops each window's first divided edge, the bench reported 58 failures on the
synthetic tables.

### The flow

`make flow` takes the band search through the stock OpenROAD-flow-scripts flow in
`$FLOW_HOME` (platform ihp-sg13g2) into `build/flow/`, in about two minutes, and
prints the worst setup and hold slack of the routed block over the slow and fast
corners, with a 5 % derate, and its route violations. clk_div is constrained at
270 MHz and clk_ref at 20 MHz, asynchronous to each other. The configuration,
constraints and scripts are in `flow/`, and nothing of the flow itself is copied
into the project. The bench `flow` runs the same script.

### Other runs

The design-review runs and the crossed corners are make targets outside CI, each
recorded in `doc/runs/`: `make review-runs` (r1-headroom, r3-tank, r9-varactor,
r6-divider), `make corners`, `make corners-tuning`, `make step-halving`,
`make r10-timing` and `make model-sweep`.

## Run times

CI on a clean clone of commit 36293bf took 26 min 59 s on 8 cores and used
192.4 CPU-minutes (11386 s user and 160 s system, as `/usr/bin/time` reported for
`.ci/run`), against 30 minutes and 200 CPU-minutes. Clean clones of da829e3
and 814a713, with the same circuits and benches and the same figures, took
27 min 55 s and 199.3 CPU-minutes (11794 s user and 163 s system) and 28 min
25 s and 199.7 CPU-minutes (11811 s user and 169 s system). The model and logic
benches and the two faults that rerun them added about 40 CPU-minutes to the 150
of commit ee1c787.

Those runs were on a machine where `make r10-timing` at tt took 126 s of CPU. On
another 8-core machine a clean clone of 56875ef, with the same circuits and
benches, took 46 min 30 s and 19867 s of CPU (19620 s user and 247 s system),
where `make r10-timing` at tt on 85a3fc3 took 233.9 s of CPU (227.7 s user and
6.1 s system, alone). CI therefore costs 85 units of that run, against a budget
of 65 units and 30 minutes, and a 2-core machine of that speed would need about
165 minutes of CI's 120. On a third 8-core machine, where `make r10-timing` at
tt on 85a3fc3 took 87.2 s of CPU (86.0 s user and 1.1 s system, alone), a clean
clone of f4879b5 took 24 min 37 s and 10390 s of CPU (10283 s user and 107 s
system): 119 units, within 30 minutes but not within 65 units, and a 2-core
machine of that speed would need about 87 minutes. The overrun is listed in
`signoff/pending`. The five
configurations run side by side, so more simulations than cores run at first,
and each run's wall time below is longer than its own CPU time.

| Bench | Simulated | Runs | Wall time a run |
|---|---|---|---|
| calibration | 8.7 us, the search in d_cosim | 6 (3 corners, 2 ranges) | 18.9-20.6 min |
| tuning | 3.05 us | 3 | 4.1-5.7 min |
| r9_varactor (vco_var) | 0.3 us | 6 | 3.1-3.3 min |
| crossings: band, pushing, startup | as below | 3 each | 3.6, 1.5-2.3, 1.6-1.7 min |
| model: fit, model and transistor band | 0.34 us core, 0.07 us bank, 0.36 us varactors, 1.3 us band | 3 | 2.7-2.9 min |
| flow (OpenROAD, slow and fast corners) | | 1 | 1.9 min |
| band | 1.3 us | 13 (3 corners, 10 seeds) | 1.5-1.8 min |
| logic: three fits side by side, then Icarus | as model, less the band | 1 | 1.6 min |
| pushing | 0.6 us | 3 | 0.6-0.7 min |
| startup | 2 x 0.18 us | 13 | 0.3-0.5 min |
| power, bias_startup, phase_noise | 0.35, 0.3, 0.3 us | 1, 3, 3 | 0.3-0.4 min |
| faults (the two that rerun model and logic) | | 2 | 3.3 min together |

`make r10-timing` times 1 us of the whole circuit with the band search in
d_cosim: 126 s of CPU at tt and 122 s at ss_cold, beside five other
simulations (`doc/runs/r10_timing.txt`).

## Status

Every row of the specification is built, and the CI runs of 56875ef and
f4879b5 ended SIGNOFF PASS on all five configurations. `signoff/pending` lists what is still
open: CI's cost, the settled supply pushing, the tests and runs of the
findings of the review of the drawn design (Y1 to Y8), which are not built, and
the latch-up spacing of each part of the n+, which sign-off cannot judge and
`make latchup` checks.
The design-review findings and their runs are in `doc/design_review.rst`, the
design failures met so far in `doc/design_notes.rst`, and the datasheet in
`doc/datasheet.rst`.
