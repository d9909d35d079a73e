* VCO divide-by-four

.subckt vco_div4 inp inn en ibias vdd vss div_out

* bias input
* ibias drops 0.22 V across Xbias_shift above the diode. That node is the clock
* common mode, about 0.2 V above a clock device's V_GS, which leaves the tail
* its headroom. With ibias off it falls to vss, so the clock gates start low and
* the tank's common-mode rise at enable moves them toward their bias.
* 1x8.16: 2.2 kohm, 0.22 V at 100 uA
Xbias_shift ibias bias_gate vss rppd w=1u l=8.16u b=0
* 8/0.5: 100 uA at 0.42-0.54 V
Xbias_diode bias_gate bias_gate vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* input coupling
* 24x24: 0.87 pF, about five times the clock node, so most of the tank swing arrives
Xcouple_p inp clock_p cap_cmim w=24u l=24u
* 24x24: as above
Xcouple_n inn clock_n cap_cmim w=24u l=24u
* 0.5x97 (one bend): 50 kohm, at least 35 kohm a side on the tank
Xbias_p clock_p ibias vss rppd w=0.5u l=48u b=1
* 0.5x97 (one bend): as above
Xbias_n clock_n ibias vss rppd w=0.5u l=48u b=1

* clock pair
* 140/0.5: 17.5x the bias diode, 1.75 mA for four latches at the input rate
Xtail tail bias_gate vss vss sg13_lv_nmos w=140u l=0.5u ng=70
* 80/0.25: low overdrive, so a 0.2 V differential clock steers most of the tail
Xclock_p master_track clock_p tail vss sg13_lv_nmos w=80u l=0.25u ng=40
* 80/0.25: as above
Xclock_n slave_track clock_n tail vss sg13_lv_nmos w=80u l=0.25u ng=40

* four latches in a twisted ring
* The two flip-flops form a Johnson counter: master2 follows slave1, and
* master1 follows slave2 inverted, so every latch runs at the input rate and
* one clock pair serves all four. While clock_p is high, master_track feeds
* both masters' track pairs and both slaves' hold pairs, and slave_track does
* the reverse. Pairs that share a source split its current by width.

* master latches, tracking on clock_p
* 8/0.25: track pairs take a seventh of a clock device's current each
Xmaster1_track_p master1_n slave2_n master_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xmaster1_track_n master1_p slave2_p master_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xmaster2_track_p master2_n slave1_p master_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xmaster2_track_n master2_p slave1_n master_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 20/0.25: hold pairs take five fourteenths. A stronger hold slows the free-running
* ring into the band, and a weaker one loses 0.3 Vpp at 800 MHz when hot.
Xmaster1_hold_p master1_n master1_p slave_track vss sg13_lv_nmos w=20u l=0.25u ng=10
* 20/0.25: as above
Xmaster1_hold_n master1_p master1_n slave_track vss sg13_lv_nmos w=20u l=0.25u ng=10
* 20/0.25: as above
Xmaster2_hold_p master2_n master2_p slave_track vss sg13_lv_nmos w=20u l=0.25u ng=10
* 20/0.25: as above
Xmaster2_hold_n master2_p master2_n slave_track vss sg13_lv_nmos w=20u l=0.25u ng=10

* slave latches, tracking on clock_n
* 8/0.25: as the master track pairs
Xslave1_track_p slave1_n master1_p slave_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xslave1_track_n slave1_p master1_n slave_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xslave2_track_p slave2_n master2_p slave_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 8/0.25: as above
Xslave2_track_n slave2_p master2_n slave_track vss sg13_lv_nmos w=8u l=0.25u ng=4
* 20/0.25: as the master hold pairs
Xslave1_hold_p slave1_n slave1_p master_track vss sg13_lv_nmos w=20u l=0.25u ng=10
* 20/0.25: as above
Xslave1_hold_n slave1_p slave1_n master_track vss sg13_lv_nmos w=20u l=0.25u ng=10
* 20/0.25: as above
Xslave2_hold_p slave2_n slave2_p master_track vss sg13_lv_nmos w=20u l=0.25u ng=10
* 20/0.25: as above
Xslave2_hold_n slave2_p slave2_n master_track vss sg13_lv_nmos w=20u l=0.25u ng=10

* latch loads
* 1x3.6: 1 kohm, short latch delay, so the ring free-runs above the band
Xmaster1_load_p vdd master1_p vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xmaster1_load_n vdd master1_n vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xmaster2_load_p vdd master2_p vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xmaster2_load_n vdd master2_n vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xslave1_load_p vdd slave1_p vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xslave1_load_n vdd slave1_n vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xslave2_load_p vdd slave2_p vss rppd w=1u l=3.6u b=0
* 1x3.6: as above
Xslave2_load_n vdd slave2_n vss rppd w=1u l=3.6u b=0

* CML to CMOS amplifier, on master2
* 16/0.5: 2x the bias diode, 0.2 mA
Xamp_tail amp_tail bias_gate vss vss sg13_lv_nmos w=16u l=0.5u ng=8
* 4/0.13: small, because the latch swing switches it fully
Xamp_in_p amp_diode master2_p amp_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
* 4/0.13: as above
Xamp_in_n amp_out master2_n amp_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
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
