* rietra_dcblk: MIM DC block

.subckt rietra_dcblk a b vss
* four 50 um squares give 15 pF, 4.4 ohm at 2.4 GHz; repeated because m= is not used
xc1 a bp cap_cmim w=50u l=50u
xc2 a bp cap_cmim w=50u l=50u
xc3 a bp cap_cmim w=50u l=50u
xc4 a bp cap_cmim w=50u l=50u
* The cap_cmim model has no bottom plate, so we add it as an estimated load on the core side:
* 10,000 um2 of Metal5 at 7.136 aF/um2 (the kit's Magic extraction rules, Metal5 area capacitance, typical).
xbot bp vss cparasitic c=71f
* Half of the drawn RF path's metal and via resistance (7.01 ohm as make layout prints it), which the
* capacitance-only extraction leaves out. We write the kit's Rparasitic element out (aluminium TC1 of
* 3.53e-3, corner factor 1 at every corner), because signoff reads cparasitic as a wire load but does not
* know Rparasitic.
rw bp b 3.51 tc1=3.53e-3
.ends rietra_dcblk
