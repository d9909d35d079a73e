Design notes
============

Each entry is a failure met while designing the oscillator, with its cause and
the fix that is in the design now. Figures name the run that showed them, on the
schematic.

Core and bias
-------------

Reference spread
   A PTAT current summed with a V_GS/R current moved -38 % and +46 % over the
   corners, because the beta multiplier was not in weak inversion. The V_GS of a
   long NMOS (10/2) at the PTAT current stays near 0.35 V at every corner, so the
   reference is now that V_GS over rppd alone (-8 % at ss_cold, +15 % at ff_hot).

V0 headroom
   An NMOS follower at 0.6 V for the varactor bias needed about 1.05 V above it
   and put its PMOS feed in triode at ss_cold. V0 is now a current into a resistor,
   with the PMOS replica subtracted below it.

Mirror error in the tail master
   Different finger widths and DIBL at different V_DS put the master 13-30 % off,
   and the tail at ss_cold fell to 0.79 of typical. Equal 4 um fingers, low
   current density and a cascoded NMOS line fixed it.

Bias start-up over 100 ns
   The beta multiplier started slowly and 62 uA slewed about 5 pF of tail gates,
   so the tail took 110 ns to settle at tt. vbp also charged to 0.4 V before its
   sink existed, which lifted vtail. Smaller multiplier devices, a stronger kick,
   a boost and hold on the master, and a clamp on vbp until the reference runs
   brought it to 48-65 ns.

Tail cascode in triode at ss_cold
   Wider tail units (64 to 96 um a unit) and a retuned master resistor gave both
   tail devices margin at 1.08 V.

vbvar slow to fall
   vbvar overshot at start-up and only the 20 uA sink pulled it back, through
   about 45 pF of varactor gates: at ss_cold the frequency at code 0 drifted from
   991 to 964 MHz over 500 ns (power bench variant, code 0). The sink is now
   100 uA, and vbvar settles within 100 ns. The varactor gates still settle with
   the 45 ns time constant of their rppd, so the band and tuning benches hold
   code 0 for 400 ns after enable.

vbvar follows the supply
   vbvar moves 8-10 mV for 50 mV of vdd, against 5 mV designed, because the
   beta-multiplier current moves about 2 % per 50 mV and reaches V0 through
   uncascoded copies. A cascode on the multiplier slowed its start-up past
   100 ns at ss_cold, so it was removed at first. With the wider varactor
   coupling this put pushing at ff_hot_low to 32 MHz/V (pushing bench). The
   rebuilt bias cascodes the multiplier's wide device and holds vbvar with a
   loop around its replica, and vbvar now moves 4.4-5.1 mV for 50 mV of vdd.

Tail cascode in triode at ss_cold_bcs
   At ss, 1.08 V, -40 C with resistors bcs the tail carries 3.38 mA, and the
   r1_headroom bench gave the tail cascode -20 mV (code 0) and +5 mV (code 15)
   of V_DS - V_DSAT while the switch kept 65-74 mV. The master resistor holds
   the switch's V_SD near 0.21 V at every corner, while V_DSAT runs from
   0.12 V cold to 0.17 V hot, so the cold corners gave the switch room that
   the cascode lacked. The second harmonic on vtail took a further 54 mV at
   its peak. Both cascodes are now L = 0.13 um against the switches' 0.2 um.
   Their V_SG rises less at cold than the switches' does, which moves V_SD from
   the switch to the cascode at cold and back at hot. The master resistor went
   from 2.15 to 2.0 kohm and the vtail filter from 4.6 to 9.2 pF (ripple
   16-36 mV). Every corner and crossing now keeps 39 mV or more on every
   margin, the least at ss_cold_bcs (r1_headroom bench, extracted core, bank
   and varactor). Lowering vbp to 0.3 of vbvar was tried as well. It took
   26 mV off vtail at rest but only 13 mV while oscillating, cost 2 % of
   swing and 0.1 mS of core conductance, and was left out.

Core conductance short at ff_hot_wcs
   At ff, 1.32 V, 85 C with resistors wcs the tail carries 2.83 mA and the
   pairs' gm/I is at its lowest, and the core_block bench gave 16.75 mS on
   the extracted core against 17 mS. The NMOS pair went from 320 to 400 um
   (+3.7 %) and the coupling caps from 44 x 44 to 54 x 54 um (+2 %), which
   gives 17.77 mS there (extracted). The core grew by 0.13 pF differential at
   rest and a little more while oscillating. Padding squares of 88.4 um took
   out only the 0.13 pF and left code 8 at ff_hot 4 MHz low (phase_noise
   bench), so they are 88 um now, 0.16 pF less than the 90 um squares. The
   band bench then gives code 0 at 951.7-965.0 MHz and code 15 at
   857.5-880.0 MHz over the locked corners and the three crossings. The swing
   at tt, code 0, fell from 1.41 to 1.38 Vpp.

Tank
----

Band slid with the MIM corner
   Half of the tank at code 0 was a 3.4 pF MIM padding, and the MIM corner is
   independent of the MOS corner. At ff, 1.32 V, 85 C with cap wcs the band
   topped out at 926.3 MHz, and at ss, 1.08 V, -40 C with cap bcs it bottomed
   out at 912.3 MHz (band bench). The padding is now n+ junction, drawn as the
   drain of an NMOS so that the MOS corner reaches it. Its capacitance rises at
   ss and falls at ff, against the core's large-signal capacitance, and code 0
   now stays within 954.8-964.5 MHz over the three corners and the three
   crossings (band bench, schematic).

Varactor range short at ff
   The first R9 run read the varactor before its gate bias had settled. Settled,
   it gave 0.75 and 0.74 pF at ff_hot against 0.78 and 0.70. The coupling went
   from 14.7 to 22 pF a side, and the R9 deck now runs 300 ns.

Varactor bias blind to the process
   The crossed-corner runs (make corners, make corners-tuning) found tuning_up
   at 24.3 MHz at ss_hot (ss, 1.32 V, 85 C) against 28 MHz, with the varactor
   range at 1.12 and 0.53 pF there and 0.77 and 1.06 pF at ff_cold (R9 asks for
   0.78 and 0.70). vbvar is V0 less a PMOS replica's V_SG, and V0 is the
   reference current, a copy of an NMOS V_GS, on a resistor. V0 moves with the
   process as much as the replica does, so vbvar is 0.234 V at ss, tt and ff
   alike at 27 C (an .op of the bias block, not recorded) and follows only the
   temperature, by 0.9 mV/C. The locked corners pair ss with cold and ff with
   hot, where the temperature slope stands in for the missing process term, so
   they pass.

   The vbvar each corner needs was found first, with vco_var (extracted)
   biased from an ideal source as a probe: about 0.15 V at ss_cold, 0.225 V at
   tt, 0.21 V at ss_hot, 0.245 V at ff_cold and 0.305 V at the ff_hot corners.
   That is 48 mV above tt at ff and below it at ss, and 0.48 mV/C. The
   replica's V_SG alone spreads 50 mV each way over the process and falls
   0.41 mV/C, so a flat V0 was built first: the PTAT current into a resistor
   tap, summed at vx with a share of a pnp's V_EB (pnpMPA, 20x20 um). It met
   R9 at all eight corners, but band_top at ss_hot fell from 954.6 to 936.9 MHz
   (make corners), because the varactor at 0.6 V now held 1.76 pF there
   instead of 1.48 pF. At ss_hot vbvar must sit between about 0.228 V
   (band_top 940 MHz) and 0.245 V (fall 0.70 pF). V0 therefore keeps a third
   of the replica's process term from a copy of the reference current into vx
   (Xv0_reference), which narrows vbvar's process spread at 85 C from about
   100 to 75 mV. vbvar is now 0.159, 0.229 and 0.314 V at ss_cold, tt and
   ff_hot, 0.237 V at ss_hot and 0.239 V at ff_cold (.op of the bias block).
   The bias block holds 32 PSP transistors, 2 rppd more than before and the
   pnp. At ff_hot_low vx sits only 0.28 V below the 1.08 V supply, and the two
   copies into it lose output resistance: vbvar moves 190 mV/V near 1.08 V
   against 60 mV/V near 1.32 V (.op at ff_hot_low). Settled, the pushing near
   1.08 V at 85 C exceeds 25 MHz/V.

Bias start-up slowed by a PTAT copy
   The first PTAT copy for V0 was 16/4, four times the gate area of the mirror
   diode, and it slowed the PTAT loop at enable: bias_startup went from 49 to
   93 ns at ff_hot_low. The copy is now 8/2, a twin of the diode.

Code 0 read high at ss_cold
   With 22 pF of coupling behind 2 kohm, the varactor gates took about 55 ns to
   follow vbvar's overshoot after enable, so the band bench read code 0 about
   1.7 MHz high and the largest step was 10.33 MHz. A 1.5 kohm bias brought it
   to 9.28 MHz.

Bias block rebuilt with fewer devices
   The first bias block held 76 of the whole circuit's 190 transistors, and a
   run with it replaced by ideal sources (a cost probe) was 37 % faster. It is
   now 31 transistors: the reference opens its own ground on en, one start-up
   device replaces the boost, ready flag and clamp, and the trim moved into the
   NMOS sinks under the master.

Node named gnd
   ngspice treats a node called gnd as ground, which silently shorted the
   switched reference ground. It is called ref_gnd.

Sinks followed the supply
   Plain NMOS sinks at the master node gained 10 % over 0.24 V of supply (DIBL
   at L = 1 um). The line and the sinks are self-cascodes now, their top devices
   16 times stronger than the bottom ones.

Start-up device leaked
   Gated from the master node, the start-up device leaked at ff_hot (V_GS
   0.28 V) and the reference rose 12.8 % with the supply. It is gated from the
   reference line now and is off at every corner once running.

vbvar bumped at start-up
   When the tail turns on, the core PMOS gates push charge into vbp and on into
   vbvar, which the follower cannot pull down. A vtail pull-down sourced into V0
   made it worse and was removed, and a 56 uA vbp divider brought the recovery
   from 175 ns to 120-140 ns. A replica in triode at the ff corners had made
   vbvar creep for 170 ns until the follower was widened.

Bias start-up read the filter
   The bias_startup bench averaged the magnitude of the tail current over 2 ns,
   so the second-harmonic current of the core, which swings the current
   negative, read as a current that had not settled, and a larger vtail filter
   looked like a slow start-up (100-115 ns at ff_hot_wcs with 7.4 pF). The
   figure is now the 10 ns centred average of the signed current.

Divider
-------

First stage did not divide
   The hold pair's loop gain was 0.92 and the clock pair sat in triode. 1 kohm
   loads, wider pairs and a clock common mode referred to V_GS, not to vdd, fixed
   it.

Symmetric divider never started
   With no noise or mismatch a perfectly symmetric CML divider stays balanced.
   The first fix made one master load in each stage 3 % longer, which put an
   asymmetry into the product for the simulator's sake. The loads are equal now,
   and the benches tip the divider with a 2 uA, 100 ns current into one latch
   node once the tank swings.

Divider clock bias did not settle
   A clock common mode set by a mirrored current into rppd from vdd left the
   clock gates near vdd while disabled, and the tank's common-mode rise at
   enable pushed them higher still. 100 ns after enable the first stage counted
   27 edges for 16 at tt and 80 at ff_hot (divider bench). The gates now sit at
   the V_GS of a replica that carries no current while disabled.

Shared clock pair starved the hold pair
   Each stage now shares one tail and one clock pair between its two latches.
   With equal track and hold pairs the first stage stayed balanced at ff_hot and
   ff_hot_low at 0.45 Vpp, 800 MHz, and the second stage free-ran near 1.2 GHz,
   because the hold pair got only half of the clock device's current. The hold
   pairs are twice the track pairs now and take two thirds of it, and the stage
   divides from 0.3 Vpp at every corner and crossing.

Slow output driver pulled the duty cycle
   A long-channel driver (1/0.5 and 0.5/0.5), used for slower edges, put its
   threshold low against the amplifier's 0.37-1.32 V output at ff_hot, and the
   duty cycle fell to 0.45-0.47. A 3/0.5 PMOS brings it to 0.48-0.51.

Second stage followed the first at ff_hot
   DC-coupled, the second stage's clock pair had 0.09 V of V_DS. The second stage
   is AC-coupled onto the same reference now.

Too little swing at the clock gates
   A 10x10 um coupling cap against 70 fF of gate and resistor capacitance passed
   only 67-70 % of the tank swing. 24x24 um caps and 50 kohm bias resistors pass
   84 % with a time constant under 75 ns.

No division below 0.6 Vpp at ff_hot
   The latch loop gain fell to 1.9. The hold pair is now twice the track pair.

Divider cost in whole-circuit runs
   The two cascaded divide-by-2 stages held 35 transistors and 12 rppd, about
   40 % of a whole-circuit run. An rppd costs more than its size suggests: in a
   200 ns transient of 100 instances each, an rppd took 2.4 us per Newton
   iteration against 4.1 us for a PSP transistor. The divider is now one ring of
   four latches wired as a Johnson counter on a single tail and clock pair, which
   drops the second stage's clock pair, tail, coupling capacitors and bias
   resistors. A 2.2 kohm rppd above the bias diode replaces the four-transistor
   clock replica. The block has 28 transistors and 11 rppd. The power bench's
   deck at tt (350 ns, single threaded, run side by side) took 20.2 and 19.9 s
   of CPU against 23.8 and 23.0 s, and 14.7 and 14.0 s with the divider removed
   (a cost probe), so the divider's share fell from about 9 s to 5.5-5.9 s.
   Single pairs on the loaded machine ranged from 3 % to 15 % less for the whole
   deck. This departs from the two-stage architecture. Every latch now runs at
   the input rate, so the tails went from 1.5 to 1.75 mA, and the power bench
   reads 6.21 mW against 6.05 mW. The whole circuit was checked
   with band at tt, startup at ss_cold and power at tt (schematic divider,
   extracted core, bank and varactors). Calibration, tuning, pushing and the
   crossed-corner sweep were not run again.

Divided edges on the count windows
   With the amplifier on the last latch, the divided edges fell within 30 ps of
   an input zero crossing at 1050 MHz at every corner. The divider bench opens
   its count windows on such crossings, so ss_cold_bcs counted 22 edges for 21
   at 0.45 Vpp. The cascaded divider sat within 75 ps and passed only by the
   state it started in. The amplifier now reads master2, which switches half an
   input period earlier. That moved the edges rather than the bench's fault, so
   the bench now starts each count half an output period after the case's
   first divided edge and counts whole output periods, 15 at 800 MHz and 20 at
   1050 MHz (make r6-divider, every corner and crossing, each exact). The tap
   no longer matters to it, and master2 stays.

Ring free-ran inside the band
   The first ring (1.5 mA, 1.3 kohm loads, hold pairs three times the track
   pairs) divided 0.3 Vpp at every corner but free-ran at 195-254 MHz at its
   output with no input. The band search counts 40-300 MHz as plausible
   (64-480 in its 1.6 us window), so a dead tank would have read as a live one.
   At 2 mA and 1 kohm with hold pairs twice the track pairs, it free-ran fast
   enough but lost 0.3 Vpp at tt, ss_hot and the three ff_hot corners.
   Hold pairs 2.5 times the track pairs give both at 1.75 mA: free-running at
   337-422 MHz at the eight corners (divider bench with the input removed), and
   division from 0.3 Vpp at every corner. At 1.5 mA this ring lost 0.3 Vpp at
   ff_hot, and 2 mA bought nothing over 1.75 mA. The cascaded divider
   free-ran at 435-669 MHz in the same test at tt, ss_cold and ff_hot, and it
   still divides 0.25 Vpp at 800 MHz at ff_hot, where the ring does not. The
   ring's floor there lies between 0.25 and 0.3 Vpp, against the 0.45 Vpp
   the tank must deliver.

PMOS-input level shifter too weak
   Four-transistor converters with PMOS inputs on the latch outputs, one into an
   NMOS mirror and one into a cross-coupled NMOS pair, never switched, because the latch swing gives
   the PMOS only 0.5 V of V_SG. That is 4 uA/um at tt and 0.14 uA/um at ss_cold.
   The NMOS-input amplifier and the output driver stay as they were.

Layout
------

Fingers multiplied the netlist
   Magic writes every finger as its own transistor, so the first core with 5 um
   fingers extracted as about 300 devices against 4 in the schematic, and one
   varactor run took 12.5 minutes. The blocks are drawn on 20 um fingers (5 um
   in the bank switches), and layout/merge_fingers.py merges each device's
   parallel fingers back into one before simulation (80 core fingers become 4
   devices). Parallel units of one bank bit merge too, which keeps the
   mismatch of their sum, since the kit scales it with the total area.

Padding shorted to vss
   The padding NMOS's gate-contact metal overlapped its drain strip. The gate
   is contacted beyond the source strip now.

Padding past the latch-up spacing
   Each 88 um square of padding n+ had only its ring of ties, so its middle lay
   45.9 um from a substrate tie, against the kit's 20 um. The kit's deck flags
   an N+ shape only when no part of it comes within 20 um of a tie, and the
   square met the ring along its edges, so sign-off passed it. The drain is now
   a 96 x 88 um comb, with two tie fingers up it from the ring, and no part of
   it lies more than 16.66 um from a tie (make latchup). The notches give up
   the bottom area that the fingers' metal adds to vss in extraction (22 fF a
   side), and the band bench at ff_cold, on the extracted blocks, moved by
   0.05 MHz: 968.12 and 885.98 MHz at codes 0 and 15, against 968.17 and
   886.03 in make corners (doc/runs/corners.txt).

Varactor top plates apart
   The 70 um cmim PCell insets its TopMetal1 by 0.35 um, while the 44 um one
   overhangs by 0.05 um, so fills measured from the MIM edge missed the plates.
   The script reads the plate from the placed cell.

Top bank switch cut off, and the bank's DNL
   The b3 bit line stopped below the top unit's gate strap, so LVS split that
   switch off. Switch-node spines that ran the whole ladder gave bit 0 as much
   wiring as bit 3 and a DNL of 0.14 LSB. Each spine now ends at its own bit's
   top unit (0.075-0.088 LSB, extracted).

Band search
-----------

Live counter read across clock domains
   The decision logic read the clk_div counter directly, so a glitch could reach
   clk_ref flops while it counted. A capture register loads once the
   acknowledgement has fallen, and only it reads the counter (one more cycle a
   bit, 168 cycles a search).

Stale acknowledgement
   If clk_div stops while the gate is open, the synchronised gate stays high and a
   retry would see an acknowledgement at once. The search now fails when the
   acknowledgement is already high as the gate is about to open.

Part with 3 MHz steps flagged as failed
   The step check asked the first two counts to move by 4 the expected way. Bits
   3 and 2 move the frequency by at least four steps, 12 MHz or 4.8 counts on a
   part with 3 MHz steps, and one count of quantisation in each window can take
   nearly 2 off that. With the divided edges placed at their worst against the
   windows, the logic bench read 365 then 362 (bit 3 kept) and 366 then 369
   (bit 3 cleared), and the old search failed both. The check now asks for 2
   counts, which a divider free-running off the code still misses, since its
   counts move by one at most.

Divided clock at the wrong ratio accepted
   A count window of 64-480 took a divided clock at a ratio of 8 (counts near
   180-195) as a live one, and the search ended on code 0 with no flag (logic
   bench). The window is now 280-460 counts (700-1150 MHz). A band that covers
   890-940 MHz with steps of at most 10 MHz lies within 790-1040 MHz, and a ratio
   of 8 or 2 gives at most 208 or at least 632 counts.

Inputs and reset release not synchronised
   cal_start and high_side reached the state flops straight from their pins, and
   rst_n released every clk_ref flop asynchronously. Both inputs now pass two
   flops, the cal_start edge is found after them, and a two-flop synchroniser
   releases the clk_ref domain. The clk_div flops keep the raw rst_n, because
   the gate stays low for at least 20 reference cycles after release. A search
   now starts two cycles later after a cal_start edge and four cycles later
   after reset. In an Icarus run with the calibration deck's reset, start and
   clock timing, cal_done rises at 8.46 us instead of 8.26 us, so the deck's
   measured window moved from 8.35-8.5 us to 8.55-8.7 us. ``make calibrate`` at
   tt then landed on codes 8 and 5 at 907.06 and 925.18 MHz, as before.

cal_start held high through reset
   Whether cal_start held high through reset started a search was not stated,
   and it hung on the raw pin at the first clock edge. A level high as reset is
   released now counts as a rising edge, because the flop that holds the last
   synchronised value leaves reset low. A cal_start tied to a power-on signal
   starts a search on the fifth clk_ref edge after rst_n rises.

Target out of reach not flagged
   A part whose band missed the target ended on 1111 or 0000 with cal_fail low
   (logic bench, tables shifted by 15 MHz past either end). The search now
   raises cal_fail and keeps the code when the last window at 1111 counts more
   than 4 above the target, or when one more window at 0000 counts more than 4
   below it. Four counts are 10 MHz, the largest step, so a landing within a
   step is not flagged. The window at 0000 adds 37 cycles to such a search.

Model
-----

Sine-driven fit 1.9 % high at ff_hot
   The first fit drove each block alone with a pure sine of 1.0 and 1.6 Vpp
   and read its capacitance at 915 MHz. The model then read up to 0.74 % high
   at tt and 1.89 % high at ff_hot, code 0. Sense sources in the transistor
   oscillator showed why: in its own oscillation the core's capacitance at
   code 0 is 1.27 pF at tt against 1.16 pF from the sine at the same swing, and
   it falls by 0.13 pF from code 0 to code 15, twice what the swing alone
   explains. The harmonics and the common-mode ripple of the real waveform
   move the core's gate and junction capacitance. The core is now fitted in its
   own oscillation, in the coil with an ideal capacitor and resistor standing
   in for the bank and the varactors at code 0 and at code 15, and the other
   blocks take that run's waveform (its first five harmonics and its mean
   level) instead of a sine.

Bank bits do not add
   With the bits fitted from codes 1, 2, 4 and 8 alone, the model read code 15
   low: all bits on give 1.41 pF at ff_hot against 1.46 pF for the sum of each
   alone, because the extracted bank couples the switch nodes of neighbouring
   bits. The bit weights are now a least-squares fit over eight codes in which
   each bit is on half the time and each pair a quarter, which leaves 14 fF at
   the worst code, as all 16 codes do.

Varactor 20 fF high from an ideal tune source
   Driven from an ideal tune source, the varactor at 0.6 V read 1.755 pF at tt
   against 1.723 pF in the oscillator. Its source, drain and well return the
   common-mode current of both halves through the tune pin, and the loop
   filter (1 kohm into 20 pF) lets that pin ripple. With the loop filter on
   every tune pin of the fit the value is 1.734 pF, and the model's error at tt
   fell from 0.54 % to 0.40 %.

Repeated time points
   The fit's drive switched from the code-15 waveform to the code-0 waveform
   with a jump, and ngspice wrote the same time point three times at the jump,
   which the waveform reader refuses. The drive now crosses over in a 0.2 ns
   tanh 1 ns after the window ends, and the fit decks write 14 digits.

Benches
-------

Run time
   The first whole-circuit runs took 23 minutes a microsecond. A trrandom noise
   source with 10 ps samples set a breakpoint every 10 ps and tripled the run
   time, so the start-up noise is now a seeded 120 ns burst
   (benches/startup_noise.py). The benches use trapezoidal integration with a
   25 ps step limit and reltol 2e-3, which reads the frequency 0.16 % (1.5 MHz)
   low against a 5 ps run of the power bench at tt (912.7 against 911.2 MHz;
   35 ps read 2.9 MHz low and 45 ps 4.5 MHz).
   With fewer devices in the trim switches and the bank drivers the whole
   circuit runs at about 3 minutes a microsecond.

Tune voltage keyed by its node
   The tuning bench first keyed its segments by the tune node, which sits a few
   millivolts off its source because the varactors rectify the swing, so whole
   segments were lost. It now keys them by the loop filter's source.

Pushing read the start-up drift
   The pushing bench read the low supply 250 ns after enable and the high supply
   300 ns later. At ss_cold the frequency still falls by about 0.5 MHz over that
   time as the varactor gates settle, which read as supply pushing: 20.8 MHz/V at
   ff_hot_low on the integrated design, against 10.5 MHz/V with the low
   readings before and after the high one averaged (pushing bench). The bench
   now takes that mean, which cancels only a drift linear in time. Within
   600 ns of enable the frequency still drifts by more than a step moves it,
   so the bench's figures are still not the settled pushing.

Code 0 read while settling
   The band bench read code 0 over the second half of its 400 ns start-up hold,
   while the varactor gates still settled, which read code 0 about 1.2 MHz high
   at ss_cold and swelled the top step by as much. Reading code 0 again after
   code 15 did not help, because the full bank switching off disturbs the
   varactor gates the same way. A long hold is now read over its last 30 ns only.

A dying code read as a frequency
   A code whose loop gain has fallen below one still rings cleanly for tens of
   cycles, and the band and tuning figures took its frequency without a swing
   check. A segment's frequency is now taken only while its swing is at least
   0.8 Vpp in both halves of the window and does not fall by more than 2 %
   between them.

Run time at the crossings and the time step
   The first whole CI run used about 325 CPU-minutes, over a 200 CPU-minute
   budget. Fewer devices (bias 76 to 31 transistors, divider 52 to 28 and 11
   resistors, the bank's 30 switch-node resistors to 8, no kit cells where a
   logic input needs none), extracted fingers merged, a 500 ps start-up noise
   burst instead of a 200 ps one, and holds sized to the measured settling cut
   the cost. The time step limit went from 25 to 35 ps, which cut a 350 ns run
   by 27 %, while 40 and 45 ps cut only a few percent more. At 35 ps the benches
   read the frequency about 0.27 % low (make step-halving). The configurations
   now run side by side, so the small ones fill the cores that the six
   calibration runs leave. CI on a clean clone of commit ee1c787 took 19.7
   minutes on 8 cores and 150.1 CPU-minutes.

Model fit near the CPU budget
   The model fit runs three times in CI for the model bench, three times for the
   logic bench and once more each for the two faults that rerun them. With all
   16 bank codes side by side and 40 cycles a waveform, the bank run alone took
   67 s of CPU a fit, which would have put CI near 200 CPU-minutes. Eight codes
   in a balanced set fit the bits as well as sixteen (14 fF at the worst code),
   and the bank settles within 10 cycles of each waveform, so the bank now runs
   eight codes for 20 cycles a waveform. CI on clean clones of commits
   36293bf, da829e3 and 814a713 took 27.0, 27.9 and 28.4 minutes on 8 cores
   and 192.4, 199.3 and 199.7 CPU-minutes, so the budget still holds with
   almost no room.


Logic flow
----------

Detailed routing near the time budget
   Once the band search had its input and reset synchronisers, it synthesised
   to 507 cells (368 before), and the detailed router needed six passes to clear
   Metal2 spacing violations and shorts at crowded pins. Routing took 123 s on
   three threads, which put the flow bench close to its three minutes. A pad of
   one site on each side of every cell, in global and detailed placement, cut
   this to four passes and 54 s, and moved the worst setup and hold slack by
   21 ps and 6 ps.
