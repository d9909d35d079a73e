* VCO divide-by-four

.subckt vco_div4 inp inn en ibias vdd vss div_out

* bias input
* 8/0.5: 100 uA at 0.42-0.54 V
Xbias_diode ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* clock common mode
* The clock gates are biased at the V_GS of a narrow clock-device replica, about
* 0.2 V above a clock device's own V_GS, which leaves the tails their headroom.
* The replica carries no current while ibias is off, so the clock gates start
* low and the tank's common-mode rise at enable moves them toward their bias.
* 2/0.5: 25 uA from the 100 uA diode
Xreplica_sink replica_gate ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 4/0.5: PMOS mirror diode
Xreplica_mirror replica_gate replica_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* 4/0.5: sources the 25 uA into the replica
Xreplica_source clock_cm replica_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* 0.5/0.25: clock device length at about 6x its current density
Xreplica_diode clock_cm clock_cm vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1

* input coupling
* 24x24: 0.87 pF, about five times the clock node, so most of the tank swing arrives
Xcouple1_p inp clock1_p cap_cmim w=24u l=24u
* 24x24: as above
Xcouple1_n inn clock1_n cap_cmim w=24u l=24u
* 0.5x97 (one bend): 50 kohm, at least 35 kohm a side on the tank
Xbias1_p clock1_p clock_cm vss rppd w=0.5u l=48u b=1
* 0.5x97 (one bend): as above
Xbias1_n clock1_n clock_cm vss rppd w=0.5u l=48u b=1

* stage 1 flip-flop
* Both latches share one tail and one clock pair. While clock1_p is high, its
* device feeds the master's track pair and the slave's hold pair. These pairs
* share gates (slave1_p, slave1_n) and source, so they split the current in
* the ratio of their widths. The clock1_n device feeds the master's hold pair
* and the slave's track pair, which share master1_p and master1_n the same way.
* 80/0.5: 10x the bias diode, 1 mA
Xtail1 tail1 ibias vss vss sg13_lv_nmos w=80u l=0.5u ng=40
* 64/0.25: low overdrive, so a 0.2 V differential clock steers most of the tail
Xclock1_p track1 clock1_p tail1 vss sg13_lv_nmos w=64u l=0.25u ng=32
* 64/0.25: as above
Xclock1_n hold1 clock1_n tail1 vss sg13_lv_nmos w=64u l=0.25u ng=32
* 8/0.25: track pairs take a third of a clock device's current
Xmaster1_track_p master1_n slave1_n track1 vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xmaster1_track_n master1_p slave1_p track1 vss sg13_lv_nmos w=8u l=0.25u ng=4
* 16/0.25: hold pairs take two thirds. With equal pairs, stage 1 stayed balanced
* at ff_hot with a small 800 MHz input and never started dividing.
Xslave1_hold_p slave1_n slave1_p track1 vss sg13_lv_nmos w=16u l=0.25u ng=8
* 16/0.25: as above
Xslave1_hold_n slave1_p slave1_n track1 vss sg13_lv_nmos w=16u l=0.25u ng=8
* 16/0.25: as above
Xmaster1_hold_p master1_n master1_p hold1 vss sg13_lv_nmos w=16u l=0.25u ng=8
* 16/0.25: as above
Xmaster1_hold_n master1_p master1_n hold1 vss sg13_lv_nmos w=16u l=0.25u ng=8
* 8/0.25: track pair, as above
Xslave1_track_p slave1_n master1_p hold1 vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xslave1_track_n slave1_p master1_n hold1 vss sg13_lv_nmos w=8u l=0.25u ng=4
* 1x3.6: 1 kohm, up to 0.67 V swing at two thirds of 1 mA
Xmaster1_load_p vdd master1_p vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xmaster1_load_n vdd master1_n vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xslave1_load_p vdd slave1_p vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xslave1_load_n vdd slave1_n vss rppd w=1u l=3.6u b=0

* stage 2 clock coupling
* A DC-coupled clock pair would sit in triode below stage 1's high common mode,
* so stage 2 is AC-coupled onto the same clock bias.
* 10x10: 0.15 pF, passes most of the stage 1 swing
Xcouple2_p slave1_p clock2_p cap_cmim w=10u l=10u
* 10x10: as above
Xcouple2_n slave1_n clock2_n cap_cmim w=10u l=10u
* 0.5x38: 20 kohm, a 4 ns time constant
Xbias2_p clock2_p clock_cm vss rppd w=0.5u l=38u b=0
* 0.5x38: as above
Xbias2_n clock2_n clock_cm vss rppd w=0.5u l=38u b=0

* stage 2 flip-flop
* Same sharing as stage 1, at half the current and twice the load for half the
* clock rate. Its clock swing is stage 1's full output, so equal pairs will do.
* 40/0.5: 5x the bias diode, 0.5 mA
Xtail2 tail2 ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=20
* 32/0.25: stage 1's clock density at half the current
Xclock2_p track2 clock2_p tail2 vss sg13_lv_nmos w=32u l=0.25u ng=16
* 32/0.25: as above
Xclock2_n hold2 clock2_n tail2 vss sg13_lv_nmos w=32u l=0.25u ng=16
* 12/0.25: equal pairs, each takes half a clock device's current
Xmaster2_track_p master2_n slave2_n track2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xmaster2_track_n master2_p slave2_p track2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xslave2_hold_p slave2_n slave2_p track2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xslave2_hold_n slave2_p slave2_n track2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xmaster2_hold_p master2_n master2_p hold2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xmaster2_hold_n master2_p master2_n hold2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xslave2_track_p slave2_n master2_p hold2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 12/0.25: as above
Xslave2_track_n slave2_p master2_n hold2 vss sg13_lv_nmos w=12u l=0.25u ng=6
* 1x7.4: 2 kohm, 0.5 V swing at 0.25 mA
Xmaster2_load_p vdd master2_p vss rppd w=1u l=7.4u b=0
* 1x7.4: as above
Xmaster2_load_n vdd master2_n vss rppd w=1u l=7.4u b=0
* 1x7.4: as above
Xslave2_load_p vdd slave2_p vss rppd w=1u l=7.4u b=0
* 1x7.4: as above
Xslave2_load_n vdd slave2_n vss rppd w=1u l=7.4u b=0

* CML to CMOS amplifier
* 16/0.5: 2x the bias diode, 0.2 mA
Xamp_tail amp_tail ibias vss vss sg13_lv_nmos w=16u l=0.5u ng=8
* 4/0.13: small, because the stage 2 swing switches it fully
Xamp_in_p amp_diode slave2_p amp_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
* 4/0.13: as above
Xamp_in_n amp_out slave2_n amp_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
* 8/0.13: wide for a low V_SG, so the output rises close to vdd
Xamp_mirror_in amp_diode amp_diode vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* 8/0.13: matches the diode
Xamp_mirror_out amp_out amp_diode vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* 0.5/0.13: parks the output high while disabled, which holds div_out low
Xamp_off amp_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output driver
* Long devices keep the edges no faster than the counter needs, which also
* saves simulator steps. The 6:1 width ratio puts the threshold where the
* amplifier output gives a duty near 50 %.
* 3/0.5: drives one kit inverter input
Xdriver_p div_out amp_out vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1
* 0.5/0.5: as above
Xdriver_n div_out amp_out vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends vco_div4
