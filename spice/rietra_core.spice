* rietra_core: five attenuator sections on a 0 V DC path

.include rietra_sw.spice
.include rietra_stack.spice
.include rietra_a05.spice
.include rietra_a1.spice
.include rietra_a2.spice
.include rietra_a4.spice
.include rietra_a8.spice

.subckt rietra_core rfa rfb gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4
+ tl40 tl41 tl42 tl80 tl81 tl82 vdd vss
* sections, bridged tees kept apart so their capacitances do not load each other
xa05 rfa n1 gs0 gp0 vdd vss rietra_a05
xa8 n1 n2 gs4 gp4 tl80 tl81 tl82 vdd vss rietra_a8
xa2 n2 n3 gs2 gp2 vdd vss rietra_a2
xa4 n3 n4 gs3 gp3 tl40 tl41 tl42 vdd vss rietra_a4
xa1 n4 rfb gs1 gp1 vdd vss rietra_a1

* bleed resistors, 10k each: hold the path at 0 V for 0.002 dB of loss
xbla rfa vss vss rppd w=0.5u l=18.96u
xblb rfb vss vss rppd w=0.5u l=18.96u

* estimated wire loads, dropped once the core is drawn
* RF path: about 40 um of 6 um TopMetal1 between sections
xwa rfa vss cparasitic c=8f
xw1 n1 vss cparasitic c=8f
xw2 n2 vss cparasitic c=8f
xw3 n3 vss cparasitic c=8f
xw4 n4 vss cparasitic c=8f
xwb rfb vss cparasitic c=8f
* control lines: about 150 um of Metal2 from the driver row
xwgs0 gs0 vss cparasitic c=15f
xwgp0 gp0 vss cparasitic c=15f
xwgs1 gs1 vss cparasitic c=15f
xwgp1 gp1 vss cparasitic c=15f
xwgs2 gs2 vss cparasitic c=15f
xwgp2 gp2 vss cparasitic c=15f
xwgs3 gs3 vss cparasitic c=15f
xwgp3 gp3 vss cparasitic c=15f
xwgs4 gs4 vss cparasitic c=15f
xwgp4 gp4 vss cparasitic c=15f
.ends rietra_core
