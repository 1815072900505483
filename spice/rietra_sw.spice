* rietra_sw: isolated sg13_lv_nmos RF switch

.subckt rietra_sw d s g vdd vss w=20u ng=4
* switch device at minimum length for the lowest Ron*Coff
xm d gi s bi sg13_lv_nmos w={w} l=0.13u ng={ng}
* gate resistor, 20k keeps the gate floating at RF (Rg*Cgs >> 1/f) and under 15 ns for the widest switch
xrg g gi vss rppd w=0.5u l=38u
* body resistor, lets the p-well follow the RF swing so the junctions stay reverse biased
xrb bi vss vss rppd w=0.5u l=38u
* own p-well in an N-well ring, box 2 um beyond the device on each side
xiso bi nw vss isolbox w={w/ng+4u} l={ng*0.51u+4u}
* N-well fed from VDD through 20k, so the well junctions float at RF and halve the switch's shunt capacitance
xrnw nw vdd vss rppd w=0.5u l=38u
* start the p-well at 0 V, because the kit's isolbox diodes also admit a false
* operating point near -8.5 V where an edge diode sits in breakdown; start the
* N-well near the supply, because from 0 V the solver overshoots it and the
* resistor model warns of its voltage limit
.nodeset v(bi)=0 v(nw)=1.2
.ends rietra_sw
