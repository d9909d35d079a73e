* VCO cross-coupled core

.subckt vco_core outp outn vtail vbp vss

* Cross-couple the NMOS pair at DC
* 400/0.2: gm 27 mS at 1.55 mA, wide for the core conductance at ff_hot_wcs,
* L = 0.2 um for V_GS near 0.45 V at ss_cold
XMN1 outp outn vss vss sg13_lv_nmos w=400u l=0.2u ng=80
* 400/0.2: twin of XMN1, its own instance for its own mismatch draw
XMN2 outn outp vss vss sg13_lv_nmos w=400u l=0.2u ng=80

* Cross-couple the PMOS pair through capacitors
* The PMOS gates sit at vbp instead of the opposite drain, so the stack is
* V_GS,n + V_SD,p (0.70 V at ss_cold) and the cascoded tail keeps its headroom.
* 400/0.13: gm 21 mS at 1.55 mA, Cgg about 0.5 pF
XMP1 outp gatep vtail vtail sg13_lv_pmos w=400u l=0.13u ng=80
* 400/0.13: twin of XMP1
XMP2 outn gaten vtail vtail sg13_lv_pmos w=400u l=0.13u ng=80
* 54x54 um: 4.4 pF, about 9 times the PMOS gate capacitance, so the gates
* see 0.9 of the tank swing
XCP gatep outn cap_cmim w=54u l=54u
* 54x54 um: twin of XCP
XCN gaten outp cap_cmim w=54u l=54u

* Bias the PMOS gates
* 0.5/9.5 um: 4.9 kohm, 24 ns with the coupling cap, 10 kohm differential on the tank
XRP gatep vbp vss rppd w=0.5u l=9.5u b=0
* 0.5/9.5 um: twin of XRP
XRN gaten vbp vss rppd w=0.5u l=9.5u b=0

.ends vco_core
