* rietra: 5-bit step attenuator macro, 0 to 15.5 dB, 50 ohm, 2.4 to 2.5 GHz
* Load rietra_core.spice, rietra_drv.spice and rietra_dcblk.spice (or their extracted views) first.

.subckt rietra rfi rfo d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 gs vdd vss
* GS high: glitch-safe code changes (rietra_drv), GS low: direct
xdcin rfi rfa vss rietra_dcblk
xcore rfa rfb gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd vss rietra_core
xdcout rfo rfb vss rietra_dcblk
xdrv d0 d1 d2 d3 d4 t40 t41 t42 t80 t81 t82 gs
+ gs0 gp0 gs1 gp1 gs2 gp2 gs3 gp3 gs4 gp4 tl40 tl41 tl42 tl80 tl81 tl82 vdd vss rietra_drv

* estimated loads of the top-level TopMetal2 tracks from the DC blocks to the core's ports, as layout/top.py
* counts them (build/own/rietra.tracks.json, typical capacitance of the kit's Magic rules); the tracks' 0.27 and
* 0.16 ohm can't stand in the schematic, which LVS compares with the layout
xwa rfa vss cparasitic c=18.4f
xwb rfb vss cparasitic c=8.6f
.ends rietra
