* rietra_drv: control-line drivers, with the glitch-safe delay of each bit

.subckt rietra_inv a y vdd vss
* small inverter, the gate resistors and not the driver set the switch edges
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends rietra_inv

.subckt rietra_nand2 a b y vdd vss
* two-input NAND of the same small devices, stacked NMOS twice as wide
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a m vss sg13_lv_nmos w=2u l=0.13u ng=1
xnb m b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends rietra_nand2

.subckt rietra_gsd d y gs vdd vss
* Precharge of dly while d is high, so that every falling d starts the RC from VDD however briefly the bit was
* in. The block's small PMOS charges the 1 pF to 90% in 3 ns (4.4 ns at slow), and db turns it off one gate
* before dr falls, so that it never fights the RC.
xpc dly db vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Glitch-safe delay: y = d OR (gs AND dly), where dly is d through an RC. A rising d reaches y at once; with
* GS high a falling d reaches y only once dly has fallen. With GS low y is d, two gates later.
xi d db vdd vss rietra_inv
xb db dr vdd vss rietra_inv
* two of the switch gates' own 20 kohm rppd, so that the interval tracks their resistor over the corners
xra dr rm vss rppd w=0.5u l=38u
xrb rm dly vss rppd w=0.5u l=38u
* Thin-oxide gate of 80 um2, about 1 pF, as the switches' gates are: with the 40 kohm the interval is 27 to 33 ns
* over the corners, 32 ns at slow, where the switches settle to 0.1 dB in 16 ns arriving and 19 ns leaving.
xmc vss dly vss vss sg13_lv_nmos w=10u l=8u ng=1
xna gs dly na vdd vss rietra_nand2
xny db na y vdd vss rietra_nand2
.ends rietra_gsd

.subckt rietra_drv d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 gs
+ gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd vss
* bit drivers: series line high in the reference state, shunt line high with the bit in
xd0 d0 dd0 gs vdd vss rietra_gsd
xs0 dd0 gs0 vdd vss rietra_inv
xp0 gs0 gp0 vdd vss rietra_inv
xd1 d1 dd1 gs vdd vss rietra_gsd
xs1 dd1 gs1 vdd vss rietra_inv
xp1 gs1 gp1 vdd vss rietra_inv
xd2 d2 dd2 gs vdd vss rietra_gsd
xs2 dd2 gs2 vdd vss rietra_inv
xp2 gs2 gp2 vdd vss rietra_inv
xd3 d3 dd3 gs vdd vss rietra_gsd
xs3 dd3 gs3 vdd vss rietra_inv
xp3 gs3 gp3 vdd vss rietra_inv
xd4 d4 dd4 gs vdd vss rietra_gsd
xs4 dd4 gs4 vdd vss rietra_inv
xp4 gs4 gp4 vdd vss rietra_inv

* trim lines: two inverters each, so a high pin puts its leg in
xa40 t40 n40 vdd vss rietra_inv
xb40 n40 tl40 vdd vss rietra_inv
xa41 t41 n41 vdd vss rietra_inv
xb41 n41 tl41 vdd vss rietra_inv
xa42 t42 n42 vdd vss rietra_inv
xb42 n42 tl42 vdd vss rietra_inv
xa80 t80 n80 vdd vss rietra_inv
xb80 n80 tl80 vdd vss rietra_inv
xa81 t81 n81 vdd vss rietra_inv
xb81 n81 tl81 vdd vss rietra_inv
xa82 t82 n82 vdd vss rietra_inv
xb82 n82 tl82 vdd vss rietra_inv
.ends rietra_drv
