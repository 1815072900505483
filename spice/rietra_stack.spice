* rietra_stack: two-switch shunt stack

.subckt rietra_stack top bot g vdd vss w=40u ng=8 rds_w=0.5u rds_l=38u
* two in series halve the RF swing that each off device holds
xsw1 top mid g vdd vss rietra_sw w={w} ng={ng}
xsw2 mid bot g vdd vss rietra_sw w={w} ng={ng}
* drain-source resistors fix the middle node at DC and set the off-arm resistance
xrds1 top mid vss rppd w={rds_w} l={rds_l}
xrds2 mid bot vss rppd w={rds_w} l={rds_l}
.ends rietra_stack
