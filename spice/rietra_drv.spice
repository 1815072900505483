* rietra_drv: control-line drivers

.subckt rietra_inv a y vdd vss
* small inverter, the gate resistors and not the driver set the switch edges
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends rietra_inv

.subckt rietra_drv d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82
+ gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd vss
* bit drivers: series line high in the reference state, shunt line high with the bit in
xs0 d0 gs0 vdd vss rietra_inv
xp0 gs0 gp0 vdd vss rietra_inv
xs1 d1 gs1 vdd vss rietra_inv
xp1 gs1 gp1 vdd vss rietra_inv
xs2 d2 gs2 vdd vss rietra_inv
xp2 gs2 gp2 vdd vss rietra_inv
xs3 d3 gs3 vdd vss rietra_inv
xp3 gs3 gp3 vdd vss rietra_inv
xs4 d4 gs4 vdd vss rietra_inv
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
