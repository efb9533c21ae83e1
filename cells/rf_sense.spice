* rf_sense read sense stage with output chopper
.subckt rf_sense rbl kfb dout vdd vss

* sense inverter, skewed high, drives the keeper gate
* past a 5:1 ratio the trip barely moves, because the narrow NMOS sets it near its threshold
xs_p    kfb rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_n    kfb rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pulse latch, set by kfb while armed, held by p, cleared by the delay
* the pull-ups and the p inverter are three times the first cut, so that the strip wiring on pb and p
* (about 5 fF each on the drawn core) moves the pulse little
* xo_n1 and xo_n4 in series set the latch 40 ps later at ss than one 0.84 um kfb device, where two 0.42 um
* devices cost 180 ps. xo_n2 and xo_n3 are 0.84 and 1.68 um because the drawn row is as tall as that stack.
xo_n1   pb  kfb o_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo_n4   o_s a   o_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo_n2   pb  p   o_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo_n3   o_n db  vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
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
* the capacitor is 4.2 um, which centres the extracted pulse between 0.5 and 1.4 ns over mismatch
* at both ends of the box (ss, 1.62 V, 100 C and ff, 1.98 V, -40 C)
xd_r    c   p   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd_c    vss c   vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=1.93 ad=1.218 as=1.218 pd=8.98 ps=8.98

* recharge from the end of the pulse
* one 0.84 um device, twice the drive of the old series pair, keeps five reads at 3.333 ns within 5% of
* each other at ss; it shares its drawn diffusion with xd2_p, so both are equally tall
xd_p    c   p   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* arm, cleared by the pulse and set again once kfb has fallen
* c is back at vdd while kfb is still high, so without the arm the latch would set a second time
* minimum devices, because a only drives one gate and has the whole precharge to rise;
* a and pb hold their levels by charge while kfb stays high after the pulse
xa_p1   a_m kfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_p2   a   p   a_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_n    a   p   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
