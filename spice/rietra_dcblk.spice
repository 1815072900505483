* rietra_dcblk: MIM DC block, drawn by layout/dcblk.py

.subckt rietra_dcblk a b vss
* four 50 um squares give 15 pF, 4.4 ohm at 2.4 GHz; repeated because m= is not used.
* a is the top plates; b is the one Metal5 plate under all four, whose load on vss comes from the extraction
xc1 a b cap_cmim w=50u l=50u
xc2 a b cap_cmim w=50u l=50u
xc3 a b cap_cmim w=50u l=50u
xc4 a b cap_cmim w=50u l=50u
.ends rietra_dcblk
