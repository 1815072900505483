* rietra_dcblk series loss at 2.45 GHz between 50 ohm ports

* With a 1 V source behind 50 ohm and a 50 ohm load, S21 is 2 v(b).
v1 p1 0 dc 0 ac 1
r1 p1 a 50
r2 b 0 50

xdut a b 0 rietra_dcblk

.control
save v(b)
ac lin 1 2.45g 2.45g
let loss_db = -db(2*v(b))
print loss_db
.endc

.end
