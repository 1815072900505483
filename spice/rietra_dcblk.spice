* rietra_dcblk: MIM DC block

.subckt rietra_dcblk a b
* four 50 um squares give 15 pF, 4.4 ohm at 2.4 GHz; repeated because m= is not used
xc1 a b cap_cmim w=50u l=50u
xc2 a b cap_cmim w=50u l=50u
xc3 a b cap_cmim w=50u l=50u
xc4 a b cap_cmim w=50u l=50u
.ends rietra_dcblk
