* A small extracted rietra_core for the attribution test: one device or two a section, path resistors on A8 and
* LA, wiring of every kind. Known answer in tests/test_model.py.
.subckt rietra_core rfa rfb gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd vss
.nodeset v(xa8_xbyp_bi)=0 v(xa8_xbyp_nw)=1.2
.nodeset v(xa05_xrep_bi)=0
Rpath_xla_in rfa rfa__xla 0.5 tc1=3.53e-3
xL1 rfa__xla n0 vss inductor2 w=12u s=2.1u d=190u nr_r=2
xM1 n0 xa05_xbyp_gi n1 xa05_xrep_bi sg13_lv_nmos w=10u l=0.13u ng=2
xR1 n0 xa05_c vss rppd w=2u l=1.79u
Rpath_xa8_in n1 n1__xa8 0.84 tc1=3.53e-3
Rpath_xa8_out n2__xa8 n2 0.16
xM2 n1__xa8 xa8_xbyp_gi n2__xa8 xa8_xbyp_bi sg13_lv_nmos w=10u l=0.13u ng=2
xR2 n2 xa2_c vss rppd w=2u l=1.79u
xR3 xa2_c n3 vss rppd w=2u l=1.79u
xR4 n3 xa4_c vss rppd w=2u l=1.79u m=2
xR5 xa4_c n4 vss rppd w=2u l=1.79u
xR6 n4 xa1_c vss rppd w=2u l=1.79u
xR7 xa1_c n5 vss rppd w=2u l=1.79u
xL2 n5 rfb vss inductor2 w=12u s=2.1u d=190u nr_r=2
* bleed resistors
xR8 vss rfa vss rppd w=0.5u l=18.96u
xR9 rfb vss vss rppd w=0.5u l=18.96u
* wiring: inside a section, to a gate line, on a path net, across a section, across two, between the fixed nets
cw1 xa8_xbyp_gi xa8_xbyp_bi 2f
cw2 xa05_c gs0 1f
cw3 vss n1 10f
cw4 n2 n3 4f
cw5 xa05_c xa4_c 6f
cw6 gs1 tl81 0.5f
cw7 rfa vss 3f
cw8 n1__xa8 vss 1.5f
.ends rietra_core
