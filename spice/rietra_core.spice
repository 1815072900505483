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
* series inductors at both ports turn the sections' shunt capacitance into a low-pass tee that matches
* 50 ohm: without them the drawn core's return loss is 8 dB
* (the kit's inductor2 cell, modelled in spice/inductor2.spice); 20 um turns for 2.57 ohm where 12 um turns
* had 3.18 ohm, and 2.23 nH, above the 1.7 nH of a plain image match, for less loss and more return loss;
* d = 254 um keeps the IND marker under the kit's 400 um square for its fill-blocking layers (GFil.i)
xla rfa n0 vss inductor2 w=20u s=2.1u d=254u nr_r=2
xlb n5 rfb vss inductor2 w=20u s=2.1u d=254u nr_r=2

* sections, bridged tees kept apart so their capacitances do not load each other
xa05 n0 n1 gs0 gp0 vdd vss rietra_a05
xa8 n1 n2 gs4 gp4 tl80 tl81 tl82 vdd vss rietra_a8
xa2 n2 n3 gs2 gp2 vdd vss rietra_a2
xa4 n3 n4 gs3 gp3 tl40 tl41 tl42 vdd vss rietra_a4
xa1 n4 n5 gs1 gp1 vdd vss rietra_a1

* bleed resistors, 10k each: hold the path at 0 V for 0.002 dB of loss
xbla rfa vss vss rppd w=0.5u l=18.96u
xblb rfb vss vss rppd w=0.5u l=18.96u

.ends rietra_core
