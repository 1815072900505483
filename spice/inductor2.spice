* inductor2: our model of the kit's inductor2 cell, an octagonal spiral on TopMetal2

* The kit has the cell's layout and LVS but no simulation model, so the signoff configurations load this file
* as a kit model (spice include) and the cell keeps its kit name. Sizes are the cell's own: width w,
* turn spacing s, inner diameter d (flat to flat) and turns nr_r. d must not be below the cell's minimum
* for w, s and nr_r, because the cell widens a smaller d and the model would not follow.
* The metal's sheet resistances and via resistance are parameters, at the kit's typical values (its Magic
* rules), so that a record can set its high-end ones; the kit's corner libraries carry no metal corner.
.subckt inductor2 la lb vss w=12u s=2.1u d=190u nr_r=2 rsh_tm2=0.011 rsh_tm1=0.018 r_tv2=1.1

* geometry
.param dout = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg = {(d + dout)/2}
.param fill = {(dout - d)/(dout + d)}
.param length = {nr_r*8*tan(3.14159265/8)*davg}

* modified Wheeler expression, octagon (K1 2.25, K2 3.55)
.param lself = {2.25*4e-7*3.14159265*nr_r*nr_r*davg/(1 + 3.55*fill)}

* TopMetal2, 3 um thick; at 2.45 GHz the current is taken to flow in one skin depth from one face only,
* which overstates the loss of a strip that carries it on both faces
.param skin2 = {sqrt(rsh_tm2*3u/(3.14159265*2.45e9*4e-7*3.14159265))}
.param spiral = {rsh_tm2*length/w*3u/(skin2*(1 - exp(-3u/skin2)))}

* TopMetal1 leads and underpasses (2 um thick), and the cell's 2*nr_r TopVia2 arrays;
* lead length and 4.4 squares an underpass are measured on the kit cell
.param skin1 = {sqrt(rsh_tm1*2u/(3.14159265*2.45e9*4e-7*3.14159265))}
.param under = {rsh_tm1*(2*(nr_r*(w + s) + 28.9u)/w + 4.4*(nr_r - 1))*2u/(skin1*(1 - exp(-2u/skin1)))}
.param vias = {2*nr_r*r_tv2/pow(floor((w*1e6 + 0.06)/1.96), 2)}

* TopMetal2 to substrate: area, and fringe on the spiral's outline only, because the edges that face another
* turn 2.1 um away are shielded (the kit's Magic rules), half at each end
.param outline = {8*tan(3.14159265/8)*(d + dout)}
.param coxide = {3.233e-6*length*w + 31.175e-12*outline}

lself la mid {lself}
* aluminium temperature coefficient, as the kit gives for its Rparasitic
rseries mid lb {spiral + under + vias} tc1=3.53e-3
cla la vss {coxide/2}
clb lb vss {coxide/2}
.ends inductor2
