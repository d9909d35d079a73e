* pair, extracted
.subckt pair outp outn vtune vss
X0 outp outn vss vss sg13_lv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.2u pre_layout=0
X1 vss outn outp vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.2u pre_layout=0
X2 outn outp vss vss sg13_lv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.2u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=6.8p pd=40.68u as=0.1617n ps=1.40976m w=20u l=0.2u pre_layout=0
X4 outp outn vss vss sg13_lv_nmos ad=2p pd=5u as=2p ps=5u w=10u l=0.5u pre_layout=0
X5 vtune outp vtune vtune sg13_lv_pmos ad=3.8p pd=20.38u as=0 ps=0 w=20u l=1u
+ pre_layout=0
X6 vtune outp vtune vtune sg13_lv_pmos ad=6.8p pd=40.68u as=0.4n ps=3m w=20u l=1u pre_layout=0
X7 outp outn cap_cmim l=44u w=44u
Cw0 outp vss 1.5e-15
.ends pair
