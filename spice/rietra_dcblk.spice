* rietra_dcblk: MIM DC block

.subckt rietra_dcblk a b vss
* four 50 um squares give 15 pF, 4.4 ohm at 2.4 GHz; repeated because m= is not used
xc1 a b cap_cmim w=50u l=50u
xc2 a b cap_cmim w=50u l=50u
xc3 a b cap_cmim w=50u l=50u
xc4 a b cap_cmim w=50u l=50u
* The cap_cmim model has no bottom plate, so we add it as an estimated load on the core side:
* 10,000 um2 of Metal5 at 7.136 aF/um2 (the kit's Magic extraction rules, Metal5 area capacitance, typical).
xbot b vss cparasitic c=71f
.ends rietra_dcblk
