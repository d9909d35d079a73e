* Switched-capacitor bank

* One unit: MIM, NMOS switch, MIM across the tank. The switch nodes come out
* so that the units of one bit share a single bias pair.
.subckt vco_bank_unit outp outn on swp swn vss
* 12.5/12.5: 116 fF differential on, 7 fF off, LSB about 110 fF
XCp outp swp cap_cmim w=12.5u l=12.5u
XCn outn swn cap_cmim w=12.5u l=12.5u
* 20/0.13: 20 ohm on, unit Q above 60 at 915 MHz
XMsw swp on swn vss sg13_lv_nmos w=20u l=0.13u ng=8
.ends vco_bank_unit

.subckt vco_bank outp outn b3 b2 b1 b0 vdd vss

* invert each bit for the switch-node bias
* 1/0.13 and 2/0.13: drive rppd only. The switch gates take the bit itself,
* so the code drivers must settle 0.4 pF on b3.
XMi3n off3 b3 vss vss sg13_lv_nmos w=1u l=0.13u
XMi3p off3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi2n off2 b2 vss vss sg13_lv_nmos w=1u l=0.13u
XMi2p off2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi1n off1 b1 vss vss sg13_lv_nmos w=1u l=0.13u
XMi1p off1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi0n off0 b0 vss vss sg13_lv_nmos w=1u l=0.13u
XMi0p off0 b0 vdd vdd sg13_lv_pmos w=2u l=0.13u

* fixed padding
* The padding is n+ junction, not MIM. Its capacitance rises at ss and falls
* at ff, against the core, and it does not follow the MIM corner. Each side is
* drawn as an NMOS with a square n+ drain (gate, source and bulk on vss), so
* that the kit's MOS corner reaches the junction. Ring it with substrate ties,
* because the model holds no substrate resistance. It also follows the tank's
* mean level (about -1.1 pF/V), so a tail current that moves with the supply
* pushes the frequency up.
* 96 x 88 um drain, combed by two substrate tie fingers, 7709 um2 and 708 um of
* edge: 3.4 pF differential at the oscillating swing, which places the band
* between its limits at every corner and crossing, extracted. No part of the
* n+ lies more than 17 um from a tie, inside the kit's 20 um latch-up spacing.
* The notches are 0.15 um wider than the fingers need, so that the drain sheds
* the 22 fF a side that the fingers' metal adds to vss in extraction.
XDp outp vss vss vss sg13_lv_nmos w=10u l=0.13u ad=7709p pd=708u as=3.4p ps=20.7u
XDn outn vss vss vss sg13_lv_nmos w=10u l=0.13u ad=7709p pd=708u as=3.4p ps=20.7u

* bit 3: eight units, each its own instance so mismatch draws per unit
* Off, the switch nodes sit at vdd through rppd, so the swing on them never
* forward-biases a junction or turns a switch back on. On, they sit at ground.
* 0.5/10: 5.2 kohm, one eighth of a unit's 42 kohm for the same 11 ns
* time constant and the same off-state loss
XR3p swp3 off3 vss rppd w=0.5u l=10u
XR3n swn3 off3 vss rppd w=0.5u l=10u
Xu3a outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3b outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3c outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3d outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3e outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3f outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3g outp outn b3 swp3 swn3 vss vco_bank_unit
Xu3h outp outn b3 swp3 swn3 vss vco_bank_unit

* bit 2: four units
* 0.5/20: 10.4 kohm, 42 kohm a unit
XR2p swp2 off2 vss rppd w=0.5u l=20u
XR2n swn2 off2 vss rppd w=0.5u l=20u
Xu2a outp outn b2 swp2 swn2 vss vco_bank_unit
Xu2b outp outn b2 swp2 swn2 vss vco_bank_unit
Xu2c outp outn b2 swp2 swn2 vss vco_bank_unit
Xu2d outp outn b2 swp2 swn2 vss vco_bank_unit

* bit 1: two units
* 0.5/40: 21 kohm, 42 kohm a unit
XR1p swp1 off1 vss rppd w=0.5u l=40u
XR1n swn1 off1 vss rppd w=0.5u l=40u
Xu1a outp outn b1 swp1 swn1 vss vco_bank_unit
Xu1b outp outn b1 swp1 swn1 vss vco_bank_unit

* bit 0: one unit
* 0.5/80: 42 kohm, keeps the off-state tank loss above 90 kohm a unit
XR0p swp0 off0 vss rppd w=0.5u l=80u
XR0n swn0 off0 vss rppd w=0.5u l=80u
Xu0a outp outn b0 swp0 swn0 vss vco_bank_unit

.ends vco_bank
