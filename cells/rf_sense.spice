* rf_sense read sense stage with output chopper
.subckt rf_sense rbl kfb dout vdd vss

* sense inverter, skewed high, drives the keeper gate
* past a 5:1 ratio the trip barely moves, because the narrow NMOS sets it near its threshold
xs_p    kfb rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_n    kfb rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pulse latch, set by kfb while armed, held by p, cleared by the delay
* the pull-ups and the p inverter are three times the first cut, so that the strip wiring on pb and p
* (about 5 fF each on the drawn core) moves the pulse little
xo_n1   pb  kfb o_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo_n2   pb  p   o_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo_n3   o_n db  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo_p1   pb  db  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xo_p2   o_p kfb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xo_p3   pb  p   o_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp_p    p   pb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp_n    p   pb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delay element, a short NMOS current source discharging a gate capacitor
* at 0.8 um the source is velocity-saturated enough that the ss 1.62 V pulse grows 18% from -40 to 100 C,
* against 31% with the first cut's 0.42/2 triode resistor. Shorter sources drift less but need several
* times the capacitor, which slows the re-arm and costs read energy.
* the gate is on p directly, because its small overlap kicks c by under 50 mV
* source and capacitor are about twice the first cut, so that the 5 fF of strip wiring on c is a small share
* the capacitor is 4.7 um rather than 4.5, which lifts the shortest schematic pulse (ff, 1.98 V, -40 C) off the 0.5 ns limit
xd_r    c   p   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd_c    vss c   vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=1.93 ad=1.363 as=1.363 pd=9.98 ps=9.98

* re-arm only once kfb and p are both low
* benches that start from an operating point should set p low and c high, as the latch can settle midway
* at 0.84 um the pair leaves c short of vdd after a 5 ns cycle at 1.62 V cold, so the next pulse is up to 12% shorter
xd_p1   c_m kfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd_p2   c   p   c_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* square up the ramp
* xd1_p and xd2_n are wider than the first cut to drive d and db through their strip wiring
* the detector trips high, near vdd less the PMOS threshold, so a hot die with its lower threshold trips earlier
xd1_p   d   c   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1_n   d   c   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2_p   db  d   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2_n   db  d   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver for 30 fF
xdr_p   dout pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdr_n   dout pb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
