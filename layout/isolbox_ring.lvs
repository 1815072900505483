# Added to the kit's KLayout LVS deck for make klvs.
# The deck ties an isolbox's I terminal to nBuLay alone, and leaves the N+ ring that contacts its N-well out of
# the taps (the ring lies under Recog.diode), so the ring's contacts reach no well. We join the ring, its
# N-well and the nBuLay under it, which are one n-type region on the die.
connect(nact_nwell, cont_drw)
connect(nact_nwell, nwell_drw)
connect(nwell_drw, nbulay_drw)
