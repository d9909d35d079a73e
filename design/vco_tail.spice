* VCO tail source and bias

.subckt vco_tail vdd vss en trim2 trim1 trim0 vtail vbp ibias_div vbvar

* Enable
* 8/0.13: opens the ground of the reference, about 5 mV at 52 uA
Xref_ground ref_gnd en vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* 1/0.13: holds the tail gates at vdd while disabled, since the master floats
Xtail_off tail_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PTAT multiplier
* 8/2: mirror into the level shift, long for a small V_DS error
Xptat_copy shift ptat_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* 8/2: mirror diode
Xptat_diode ptat_gate ptat_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* 16/4: V_GS reference at the PTAT current, 0.34 V at tt
Xvgs_diode vgs vgs ref_gnd vss sg13_lv_nmos w=16u l=4u ng=2
* 128/4: eight times the V_GS diode
Xptat_wide ptat_drain vgs ptat_source vss sg13_lv_nmos w=128u l=4u ng=16
* 8/1: cascode, holds the wide device near the V_DS of the diode
Xptat_cascode ptat_gate shift ptat_drain vss sg13_lv_nmos w=8u l=1u ng=1
* 1/26.9 um: 7.0 kohm, 16 uA a branch at tt
Xptat_resistor ptat_source ref_gnd vss rppd w=1u l=26.9u b=0

* Start the multiplier
* The reference and the master float while en is low, so no start-up current
* flows. This device joins ptat_gate to shift until ref_line pulls down, which
* rules out the zero-current state after enable.
* 0.5/0.13: short for a high threshold, off at every corner once running
Xstartup ptat_gate ref_line shift vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Copy V_GS onto a resistor
* 16/2: level shift, the density of the follower
Xlevel_shift shift shift vgs vss sg13_lv_nmos w=16u l=2u ng=2
* 32/2: follower at 20 uA, long to keep DIBL out of the reference
Xfollower ref_line shift ref_top vss sg13_lv_nmos w=32u l=2u ng=4
* 0.5/36.6 um: 18.7 kohm, 20 uA reference (sets the tail current)
Xref_resistor ref_top ref_gnd vss rppd w=0.5u l=36.6u b=0
* 18/1: reference diode, wide enough to leave the follower in saturation at ss_cold
Xref_diode ref_line ref_line vdd vdd sg13_lv_pmos w=18u l=1u ng=3

* NMOS line
* The line and the sinks are self-cascodes: the bottom devices share one gate
* with top devices 16 times stronger, so every bottom device sits at the same
* V_DS of about 0.13 V and the sink current does not follow the supply.
* 18/1: 20 uA copy
Xline_source line_gate ref_line vdd vdd sg13_lv_pmos w=18u l=1u ng=3
* 40/0.5: top of the line, 16 times the bottom
Xline_top line_gate line_gate line_mid vss sg13_lv_nmos w=40u l=0.5u ng=8
* 5/1: two units of 10 uA
Xline_bottom line_mid line_gate vss vss sg13_lv_nmos w=5u l=1u ng=2
* 22x22 um: 0.73 pF, lifts the line at the enable edge so the master slews early
Xline_kick en line_gate cap_cmim w=22u l=22u

* Sink the master, six fixed units and three trim segments
* 200/0.5: top of the sinks, 16 times ten units
Xsink_cascode tail_cas line_gate sink_top vss sg13_lv_nmos w=200u l=0.5u ng=40
* 15/1: six units
Xsink_fixed sink_top line_gate vss vss sg13_lv_nmos w=15u l=1u ng=6
* 16/0.13, 10/1: four units, trim2
Xtrim2_switch sink_top trim2 trim2_drain vss sg13_lv_nmos w=16u l=0.13u ng=4
Xtrim2_sink trim2_drain line_gate vss vss sg13_lv_nmos w=10u l=1u ng=4
* 8/0.13, 5/1: two units, trim1
Xtrim1_switch sink_top trim1 trim1_drain vss sg13_lv_nmos w=8u l=0.13u ng=2
Xtrim1_sink trim1_drain line_gate vss vss sg13_lv_nmos w=5u l=1u ng=2
* 4/0.13, 2.5/1: one unit, trim0
Xtrim0_switch sink_top trim0 trim0_drain vss sg13_lv_nmos w=4u l=0.13u ng=1
Xtrim0_sink trim0_drain line_gate vss vss sg13_lv_nmos w=2.5u l=1u ng=1

* Mirror the master into the tail, 31 to 1
* 78/0.2: master switch, 100 uA at default trim
Xmaster_switch master_mid tail_gate vdd vdd sg13_lv_pmos w=78u l=0.2u ng=13
* 78/0.13: master cascode, n-well at its source like the tail cascode
* The cascodes are shorter than the switches. Their V_SG then rises less at
* cold than the switches' does, so the switches give up V_SD at cold, where the
* cascode has the least room, and take more at hot, where their V_DSAT is largest.
Xmaster_cascode tail_gate tail_cas master_mid master_mid sg13_lv_pmos w=78u l=0.13u ng=13
* 1/7.6 um: 2.0 kohm, 0.20 V sets V_SD of the master and tail switches
Xmaster_resistor tail_gate tail_cas vss rppd w=1u l=7.6u b=0
* 2418/0.2: tail switch, wide for a small V_DSAT at 1.08 V
Xtail_switch tail_mid tail_gate vdd vdd sg13_lv_pmos w=2418u l=0.2u ng=403
* 2418/0.13: tail cascode, twin of the master cascode
Xtail_cascode vtail tail_cas tail_mid tail_mid sg13_lv_pmos w=2418u l=0.13u ng=403
* 78x78 um: 9.2 pF, holds the second harmonic on vtail to about 35 mV, which
* the tail cascode sees as lost headroom at 1.08 V
Xtail_filter vtail vss cap_cmim w=78u l=78u

* Source 100 uA out of ibias_div
* 51/0.5: five times the reference diode, short to keep ref_line fast
Xdivider_source ibias_div ref_line vdd vdd sg13_lv_pmos w=51u l=0.5u ng=17

* Build V0 and subtract a PMOS threshold for vbvar
* vbvar = V0 - V_SG(Xvaractor_replica) is held by a loop: the replica takes
* the current of Xsense_sink only when vbvar is right, and sense drives the
* follower. The replica alone would move vbvar over the process about 1.5
* times as far as the varactor range and band_top at ss_hot allow, so V0
* carries a third of the replica's process term and is otherwise flat. vx
* sums three parts: the PTAT current, the reference current (a copy of an NMOS
* V_GS, which follows the process) and a share of the pnp's V_EB, which falls
* with temperature. V0 is a tap on vx.
* The pnp nearly turns off at -40 C, so vx must stay above its V_EB there.
* 8/2: 16 uA PTAT copy, twin of the mirror diode
* A larger copy loads ptat_gate and slows the PTAT loop at enable (16/4 took
* bias_startup from 49 to 93 ns at ff_hot_low).
Xv0_source vx ptat_gate vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* 45.6/2: 26 uA reference copy, sets the process share of V0
Xv0_reference vx ref_line vdd vdd sg13_lv_pmos w=45.6u l=2u ng=8
* 0.5/9.4 um, 0.5/41.6 um: 4.9 and 21.3 kohm, V0 = 0.79 of vx, 0.63 V at tt
Xv0_top vx v0 vss rppd w=0.5u l=9.4u b=0
Xv0_bottom v0 vss vss rppd w=0.5u l=41.6u b=0
* 0.5/41.3 um: 21.1 kohm, 7.3 uA into the pnp at tt, sets the V_EB share of vx
Xv0_emitter_resistor vx emitter vss rppd w=0.5u l=41.3u b=0
* 20x20 um: large emitter for a low V_EB (0.65 V at 7.3 uA), more room above it
Xv0_pnp vss vss emitter pnpMPA a=400p p=80u
* 20/1: varactor replica, weak inversion at 4.6 uA
Xvaractor_replica sense vbvar v0 v0 sg13_lv_pmos w=20u l=1u ng=2
* 1/1: 4.6 uA sink, about a fifth of the line
Xsense_sink sense line_gate vss vss sg13_lv_nmos w=1u l=1u ng=1
* 32/0.5: follower, low V_GS so the replica keeps 65-80 mV of V_SD
* (enough in weak inversion)
Xvbvar_follower vdd sense vbvar vss sg13_lv_nmos w=32u l=0.5u ng=8

* Derive vbp from vbvar
* vbp tracks the PMOS threshold as vbvar does, at 0.45 of it, which keeps the
* core PMOS just in saturation. The divider is also the follower's load, and
* its 56 uA pulls vbvar back down after the core PMOS gates push charge into
* vbp as the tail turns on.
* 1/8.7 um: 2.3 kohm
Xvbp_top vbvar vbp vss rppd w=1u l=8.7u b=0
* 1/7.1 um: 1.9 kohm
Xvbp_bottom vbp vss vss rppd w=1u l=7.1u b=0

.ends vco_tail
