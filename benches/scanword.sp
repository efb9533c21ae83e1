scanword: scan shifts and a capture through one word with its drivers, pins and edge step

* Written by benches/make_scan.py from benches/scanword.schedule. Edit those, not this file.
.include cells/rf_cell.spice
.include cells/rf_scpin.spice
.include cells/rf_scdrv.spice
.include cells/rf_scedge.spice

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* pin buffers, so loaded by 20 fF and a kit inverter
xpin sca scb si so15 sca_g scb_g si0 sib0 so vdd 0 rf_scpin
cload_so so 0 20.0f
xload_so so 0 0 vbench vbench so_load sky130_fd_sc_hd__inv_2

* global scan clock lines down the array's side
cwire_sca_g sca_g 0 43.4f
cwire_scb_g scb_g 0 43.4f

* word under test with the wire of its scan clock lines
xdrv_word sca_g scb_g sca_w scb_w vdd 0 rf_scdrv
cwire_sca_w sca_w 0 25.1f
cwire_scb_w scb_w 0 31.0f
xbit0 0 0 0 0 0 sca_w scb_w si0 sib0 so0 sob0 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit1 0 0 0 0 0 sca_w scb_w so0 sob0 so1 sob1 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit2 0 0 0 0 0 sca_w scb_w so1 sob1 so2 sob2 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit3 0 0 0 0 0 sca_w scb_w so2 sob2 so3 sob3 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit4 0 0 0 0 0 sca_w scb_w so3 sob3 so4 sob4 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit5 0 0 0 0 0 sca_w scb_w so4 sob4 so5 sob5 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit6 0 0 0 0 0 sca_w scb_w so5 sob5 so6 sob6 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit7 0 0 0 0 0 sca_w scb_w so6 sob6 so7 sob7 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit8 0 0 0 0 0 sca_w scb_w so7 sob7 so8 sob8 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit9 0 0 0 0 0 sca_w scb_w so8 sob8 so9 sob9 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit10 0 0 0 0 0 sca_w scb_w so9 sob9 so10 sob10 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit11 0 0 0 0 0 sca_w scb_w so10 sob10 so11 sob11 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit12 0 0 0 0 0 sca_w scb_w so11 sob11 so12 sob12 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit13 0 0 0 0 0 sca_w scb_w so12 sob12 so13 sob13 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit14 0 0 0 0 0 sca_w scb_w so13 sob13 so14 sob14 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
xbit15 0 0 0 0 0 sca_w scb_w so14 sob14 so15 sob15 vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell

* step to the next word across the array, its bit 0 real
xedge so15 sob15 si_next sib_next vdd 0 rf_scedge
cwire_si_next si_next 0 30.0f
cwire_sib_next sib_next 0 30.0f
xdrv_next sca_g scb_g sca_next scb_next vdd 0 rf_scdrv
xnext 0 0 0 0 0 sca_next scb_next si_next sib_next so_next sob_next vdd vdd vdd vdd vdd vdd vdd vdd 0 rf_cell
* the other 15 cells of the next word as gates and wire, its bit 1 as gates
cload_sca_next sca_next 0 69.7f
cload_scb_next scb_next 0 65.6f
cload_so_next so_next 0 1.5f
cload_sob_next sob_next 0 1.5f

* drivers of the other 14 words, each line as 16 cells of gates and wire
xdrv_other0 sca_g scb_g sca_other0 scb_other0 vdd 0 rf_scdrv
cload_sca_other0 sca_other0 0 72.7f
cload_scb_other0 scb_other0 0 67.9f
xdrv_other1 sca_g scb_g sca_other1 scb_other1 vdd 0 rf_scdrv
cload_sca_other1 sca_other1 0 72.7f
cload_scb_other1 scb_other1 0 67.9f
xdrv_other2 sca_g scb_g sca_other2 scb_other2 vdd 0 rf_scdrv
cload_sca_other2 sca_other2 0 72.7f
cload_scb_other2 scb_other2 0 67.9f
xdrv_other3 sca_g scb_g sca_other3 scb_other3 vdd 0 rf_scdrv
cload_sca_other3 sca_other3 0 72.7f
cload_scb_other3 scb_other3 0 67.9f
xdrv_other4 sca_g scb_g sca_other4 scb_other4 vdd 0 rf_scdrv
cload_sca_other4 sca_other4 0 72.7f
cload_scb_other4 scb_other4 0 67.9f
xdrv_other5 sca_g scb_g sca_other5 scb_other5 vdd 0 rf_scdrv
cload_sca_other5 sca_other5 0 72.7f
cload_scb_other5 scb_other5 0 67.9f
xdrv_other6 sca_g scb_g sca_other6 scb_other6 vdd 0 rf_scdrv
cload_sca_other6 sca_other6 0 72.7f
cload_scb_other6 scb_other6 0 67.9f
xdrv_other7 sca_g scb_g sca_other7 scb_other7 vdd 0 rf_scdrv
cload_sca_other7 sca_other7 0 72.7f
cload_scb_other7 scb_other7 0 67.9f
xdrv_other8 sca_g scb_g sca_other8 scb_other8 vdd 0 rf_scdrv
cload_sca_other8 sca_other8 0 72.7f
cload_scb_other8 scb_other8 0 67.9f
xdrv_other9 sca_g scb_g sca_other9 scb_other9 vdd 0 rf_scdrv
cload_sca_other9 sca_other9 0 72.7f
cload_scb_other9 scb_other9 0 67.9f
xdrv_other10 sca_g scb_g sca_other10 scb_other10 vdd 0 rf_scdrv
cload_sca_other10 sca_other10 0 72.7f
cload_scb_other10 scb_other10 0 67.9f
xdrv_other11 sca_g scb_g sca_other11 scb_other11 vdd 0 rf_scdrv
cload_sca_other11 sca_other11 0 72.7f
cload_scb_other11 scb_other11 0 67.9f
xdrv_other12 sca_g scb_g sca_other12 scb_other12 vdd 0 rf_scdrv
cload_sca_other12 sca_other12 0 72.7f
cload_scb_other12 scb_other12 0 67.9f
xdrv_other13 sca_g scb_g sca_other13 scb_other13 vdd 0 rf_scdrv
cload_sca_other13 sca_other13 0 72.7f
cload_scb_other13 scb_other13 0 67.9f

* scan pins through kit inverters, the sources carry the complement
xdrv_sca src_sca 0 0 vbench vbench sca sky130_fd_sc_hd__inv_2
vsrc_sca src_sca 0 pwl(0 {vdd}
+ 0.975n {vdd} 1.025n 0
+ 1.975n 0 2.025n {vdd}
+ 3.975n {vdd} 4.025n 0
+ 4.975n 0 5.025n {vdd}
+ 6.975n {vdd} 7.025n 0
+ 7.975n 0 8.025n {vdd}
+ 9.975n {vdd} 10.025n 0
+ 10.975n 0 11.025n {vdd}
+ 12.975n {vdd} 13.025n 0
+ 13.975n 0 14.025n {vdd}
+ 15.975n {vdd} 16.025n 0
+ 16.975n 0 17.025n {vdd}
+ 18.975n {vdd} 19.025n 0
+ 19.975n 0 20.025n {vdd}
+ 21.975n {vdd} 22.025n 0
+ 22.975n 0 23.025n {vdd}
+ 24.975n {vdd} 25.025n 0
+ 25.975n 0 26.025n {vdd}
+ 27.975n {vdd} 28.025n 0
+ 28.975n 0 29.025n {vdd}
+ 30.975n {vdd} 31.025n 0
+ 31.975n 0 32.025n {vdd}
+ 33.975n {vdd} 34.025n 0
+ 34.975n 0 35.025n {vdd}
+ 36.975n {vdd} 37.025n 0
+ 37.975n 0 38.025n {vdd}
+ 39.975n {vdd} 40.025n 0
+ 40.975n 0 41.025n {vdd}
+ 42.975n {vdd} 43.025n 0
+ 43.975n 0 44.025n {vdd}
+ 45.975n {vdd} 46.025n 0
+ 46.975n 0 47.025n {vdd}
+ 48.975n {vdd} 49.025n 0
+ 49.975n 0 50.025n {vdd}
+ 51.975n {vdd} 52.025n 0
+ 52.975n 0 53.025n {vdd}
+ 54.975n {vdd} 55.025n 0
+ 55.975n 0 56.025n {vdd}
+ 57.975n {vdd} 58.025n 0
+ 58.975n 0 59.025n {vdd}
+ 60.975n {vdd} 61.025n 0
+ 61.975n 0 62.025n {vdd}
+ 63.975n {vdd} 64.025n 0
+ 64.975n 0 65.025n {vdd}
+ 66.975n {vdd} 67.025n 0
+ 67.975n 0 68.025n {vdd}
+ 69.975n {vdd} 70.025n 0
+ 70.975n 0 71.025n {vdd}
+ 72.975n {vdd} 73.025n 0
+ 73.975n 0 74.025n {vdd}
+ 75.975n {vdd} 76.025n 0
+ 76.975n 0 77.025n {vdd}
+ 78.975n {vdd} 79.025n 0
+ 79.975n 0 80.025n {vdd}
+ 81.975n {vdd} 82.025n 0
+ 82.975n 0 83.025n {vdd}
+ 84.975n {vdd} 85.025n 0
+ 85.975n 0 86.025n {vdd}
+ 87.975n {vdd} 88.025n 0
+ 88.975n 0 89.025n {vdd}
+ 90.975n {vdd} 91.025n 0
+ 91.975n 0 92.025n {vdd}
+ 93.975n {vdd} 94.025n 0
+ 94.975n 0 95.025n {vdd}
+ 99.975n {vdd} 100.025n 0
+ 100.975n 0 101.025n {vdd}
+ 102.975n {vdd} 103.025n 0
+ 103.975n 0 104.025n {vdd}
+ 105.975n {vdd} 106.025n 0
+ 106.975n 0 107.025n {vdd}
+ 108.975n {vdd} 109.025n 0
+ 109.975n 0 110.025n {vdd}
+ 111.975n {vdd} 112.025n 0
+ 112.975n 0 113.025n {vdd}
+ 114.975n {vdd} 115.025n 0
+ 115.975n 0 116.025n {vdd}
+ 117.975n {vdd} 118.025n 0
+ 118.975n 0 119.025n {vdd}
+ 120.975n {vdd} 121.025n 0
+ 121.975n 0 122.025n {vdd}
+ 123.975n {vdd} 124.025n 0
+ 124.975n 0 125.025n {vdd}
+ 126.975n {vdd} 127.025n 0
+ 127.975n 0 128.025n {vdd}
+ 129.975n {vdd} 130.025n 0
+ 130.975n 0 131.025n {vdd}
+ 132.975n {vdd} 133.025n 0
+ 133.975n 0 134.025n {vdd}
+ 135.975n {vdd} 136.025n 0
+ 136.975n 0 137.025n {vdd}
+ 138.975n {vdd} 139.025n 0
+ 139.975n 0 140.025n {vdd}
+ 141.975n {vdd} 142.025n 0
+ 142.975n 0 143.025n {vdd}
+ 144.975n {vdd} 145.025n 0
+ 145.975n 0 146.025n {vdd})
xdrv_scb src_scb 0 0 vbench vbench scb sky130_fd_sc_hd__inv_2
vsrc_scb src_scb 0 pwl(0 {vdd}
+ 2.475n {vdd} 2.525n 0
+ 3.475n 0 3.525n {vdd}
+ 5.475n {vdd} 5.525n 0
+ 6.475n 0 6.525n {vdd}
+ 8.475n {vdd} 8.525n 0
+ 9.475n 0 9.525n {vdd}
+ 11.475n {vdd} 11.525n 0
+ 12.475n 0 12.525n {vdd}
+ 14.475n {vdd} 14.525n 0
+ 15.475n 0 15.525n {vdd}
+ 17.475n {vdd} 17.525n 0
+ 18.475n 0 18.525n {vdd}
+ 20.475n {vdd} 20.525n 0
+ 21.475n 0 21.525n {vdd}
+ 23.475n {vdd} 23.525n 0
+ 24.475n 0 24.525n {vdd}
+ 26.475n {vdd} 26.525n 0
+ 27.475n 0 27.525n {vdd}
+ 29.475n {vdd} 29.525n 0
+ 30.475n 0 30.525n {vdd}
+ 32.475n {vdd} 32.525n 0
+ 33.475n 0 33.525n {vdd}
+ 35.475n {vdd} 35.525n 0
+ 36.475n 0 36.525n {vdd}
+ 38.475n {vdd} 38.525n 0
+ 39.475n 0 39.525n {vdd}
+ 41.475n {vdd} 41.525n 0
+ 42.475n 0 42.525n {vdd}
+ 44.475n {vdd} 44.525n 0
+ 45.475n 0 45.525n {vdd}
+ 47.475n {vdd} 47.525n 0
+ 48.475n 0 48.525n {vdd}
+ 50.475n {vdd} 50.525n 0
+ 51.475n 0 51.525n {vdd}
+ 53.475n {vdd} 53.525n 0
+ 54.475n 0 54.525n {vdd}
+ 56.475n {vdd} 56.525n 0
+ 57.475n 0 57.525n {vdd}
+ 59.475n {vdd} 59.525n 0
+ 60.475n 0 60.525n {vdd}
+ 62.475n {vdd} 62.525n 0
+ 63.475n 0 63.525n {vdd}
+ 65.475n {vdd} 65.525n 0
+ 66.475n 0 66.525n {vdd}
+ 68.475n {vdd} 68.525n 0
+ 69.475n 0 69.525n {vdd}
+ 71.475n {vdd} 71.525n 0
+ 72.475n 0 72.525n {vdd}
+ 74.475n {vdd} 74.525n 0
+ 75.475n 0 75.525n {vdd}
+ 77.475n {vdd} 77.525n 0
+ 78.475n 0 78.525n {vdd}
+ 80.475n {vdd} 80.525n 0
+ 81.475n 0 81.525n {vdd}
+ 83.475n {vdd} 83.525n 0
+ 84.475n 0 84.525n {vdd}
+ 86.475n {vdd} 86.525n 0
+ 87.475n 0 87.525n {vdd}
+ 89.475n {vdd} 89.525n 0
+ 90.475n 0 90.525n {vdd}
+ 92.475n {vdd} 92.525n 0
+ 93.475n 0 93.525n {vdd}
+ 95.475n {vdd} 95.525n 0
+ 96.475n 0 96.525n {vdd}
+ 98.475n {vdd} 98.525n 0
+ 99.475n 0 99.525n {vdd}
+ 101.475n {vdd} 101.525n 0
+ 102.475n 0 102.525n {vdd}
+ 104.475n {vdd} 104.525n 0
+ 105.475n 0 105.525n {vdd}
+ 107.475n {vdd} 107.525n 0
+ 108.475n 0 108.525n {vdd}
+ 110.475n {vdd} 110.525n 0
+ 111.475n 0 111.525n {vdd}
+ 113.475n {vdd} 113.525n 0
+ 114.475n 0 114.525n {vdd}
+ 116.475n {vdd} 116.525n 0
+ 117.475n 0 117.525n {vdd}
+ 119.475n {vdd} 119.525n 0
+ 120.475n 0 120.525n {vdd}
+ 122.475n {vdd} 122.525n 0
+ 123.475n 0 123.525n {vdd}
+ 125.475n {vdd} 125.525n 0
+ 126.475n 0 126.525n {vdd}
+ 128.475n {vdd} 128.525n 0
+ 129.475n 0 129.525n {vdd}
+ 131.475n {vdd} 131.525n 0
+ 132.475n 0 132.525n {vdd}
+ 134.475n {vdd} 134.525n 0
+ 135.475n 0 135.525n {vdd}
+ 137.475n {vdd} 137.525n 0
+ 138.475n 0 138.525n {vdd}
+ 140.475n {vdd} 140.525n 0
+ 141.475n 0 141.525n {vdd}
+ 143.475n {vdd} 143.525n 0
+ 144.475n 0 144.525n {vdd}
+ 146.475n {vdd} 146.525n 0
+ 147.475n 0 147.525n {vdd})
xdrv_si src_si 0 0 vbench vbench si sky130_fd_sc_hd__inv_2
vsrc_si src_si 0 pwl(0 {vdd}
+ 2.475n {vdd} 2.525n 0
+ 5.475n 0 5.525n {vdd}
+ 8.475n {vdd} 8.525n 0
+ 11.475n 0 11.525n {vdd}
+ 14.475n {vdd} 14.525n 0
+ 17.475n 0 17.525n {vdd}
+ 20.475n {vdd} 20.525n 0
+ 23.475n 0 23.525n {vdd}
+ 26.475n {vdd} 26.525n 0
+ 29.475n 0 29.525n {vdd}
+ 32.475n {vdd} 32.525n 0
+ 35.475n 0 35.525n {vdd}
+ 38.475n {vdd} 38.525n 0
+ 41.475n 0 41.525n {vdd}
+ 44.475n {vdd} 44.525n 0
+ 50.475n 0 50.525n {vdd}
+ 98.475n {vdd} 98.525n 0
+ 101.475n 0 101.525n {vdd}
+ 104.475n {vdd} 104.525n 0
+ 107.475n 0 107.525n {vdd}
+ 110.475n {vdd} 110.525n 0
+ 113.475n 0 113.525n {vdd}
+ 116.475n {vdd} 116.525n 0
+ 119.475n 0 119.525n {vdd}
+ 122.475n {vdd} 122.525n 0
+ 125.475n 0 125.525n {vdd}
+ 128.475n {vdd} 128.525n 0
+ 131.475n 0 131.525n {vdd}
+ 134.475n {vdd} 134.525n 0
+ 137.475n 0 137.525n {vdd}
+ 140.475n {vdd} 140.525n 0
+ 143.475n 0 143.525n {vdd})

* start L1 and L2 of every stage from the preset by a switch to a rail
* The switches are closed through the operating point and open from 10 ps.
vpreset preset 0 pwl(0 1 10p 1 20p 0)
.model rf_preset sw vt=0.5 vh=0 ron=1k roff=1e12
spreset_l1_0 xbit0.q 0 preset 0 rf_preset
spreset_l2_0 so0 0 preset 0 rf_preset
spreset_l1_1 xbit1.q vdd preset 0 rf_preset
spreset_l2_1 so1 vdd preset 0 rf_preset
spreset_l1_2 xbit2.q 0 preset 0 rf_preset
spreset_l2_2 so2 0 preset 0 rf_preset
spreset_l1_3 xbit3.q vdd preset 0 rf_preset
spreset_l2_3 so3 vdd preset 0 rf_preset
spreset_l1_4 xbit4.q 0 preset 0 rf_preset
spreset_l2_4 so4 0 preset 0 rf_preset
spreset_l1_5 xbit5.q vdd preset 0 rf_preset
spreset_l2_5 so5 vdd preset 0 rf_preset
spreset_l1_6 xbit6.q 0 preset 0 rf_preset
spreset_l2_6 so6 0 preset 0 rf_preset
spreset_l1_7 xbit7.q vdd preset 0 rf_preset
spreset_l2_7 so7 vdd preset 0 rf_preset
spreset_l1_8 xbit8.q 0 preset 0 rf_preset
spreset_l2_8 so8 0 preset 0 rf_preset
spreset_l1_9 xbit9.q vdd preset 0 rf_preset
spreset_l2_9 so9 vdd preset 0 rf_preset
spreset_l1_10 xbit10.q 0 preset 0 rf_preset
spreset_l2_10 so10 0 preset 0 rf_preset
spreset_l1_11 xbit11.q vdd preset 0 rf_preset
spreset_l2_11 so11 vdd preset 0 rf_preset
spreset_l1_12 xbit12.q 0 preset 0 rf_preset
spreset_l2_12 so12 0 preset 0 rf_preset
spreset_l1_13 xbit13.q vdd preset 0 rf_preset
spreset_l2_13 so13 vdd preset 0 rf_preset
spreset_l1_14 xbit14.q 0 preset 0 rf_preset
spreset_l2_14 so14 0 preset 0 rf_preset
spreset_l1_15 xbit15.q vdd preset 0 rf_preset
spreset_l2_15 so15 vdd preset 0 rf_preset
spreset_l1_16 xnext.q 0 preset 0 rf_preset
spreset_l2_16 so_next 0 preset 0 rf_preset

.csparam vsup={vdd}
.tran 10p 148n 0 50p

.control
set num_threads=1
save sca scb si so sca_w scb_w si_next sib_next xbit0.q xbit0.qb so0 sob0 xbit1.q xbit1.qb so1 sob1 xbit2.q xbit2.qb so2 sob2 xbit3.q xbit3.qb so3 sob3 xbit4.q xbit4.qb so4 sob4 xbit5.q xbit5.qb so5 sob5 xbit6.q xbit6.qb so6 sob6 xbit7.q xbit7.qb so7 sob7 xbit8.q xbit8.qb so8 sob8 xbit9.q xbit9.qb so9 sob9 xbit10.q xbit10.qb so10 sob10 xbit11.q xbit11.qb so11 sob11 xbit12.q xbit12.qb so12 sob12 xbit13.q xbit13.qb so13 sob13 xbit14.q xbit14.qb so14 sob14 xbit15.q xbit15.qb so15 sob15 xnext.q xnext.qb so_next sob_next
run

* levels
let vone = 0.8*$&vsup
let vzero = 0.2*$&vsup

* one measure per checked bit
let wrong0 = 0
* after line 1
meas tran so_1 find v(so) at=3.95n > /dev/null
let wrong1 = wrong0 + ((so_1 gt vzero))
* after line 2
meas tran so_2 find v(so) at=6.95n > /dev/null
let wrong2 = wrong1 + ((so_2 lt vone))
* after line 3
meas tran so_3 find v(so) at=9.95n > /dev/null
let wrong3 = wrong2 + ((so_3 gt vzero))
* after line 4
meas tran so_4 find v(so) at=12.95n > /dev/null
let wrong4 = wrong3 + ((so_4 lt vone))
* after line 5
meas tran so_5 find v(so) at=15.95n > /dev/null
let wrong5 = wrong4 + ((so_5 gt vzero))
* after line 6
meas tran so_6 find v(so) at=18.95n > /dev/null
let wrong6 = wrong5 + ((so_6 lt vone))
* after line 7
meas tran so_7 find v(so) at=21.95n > /dev/null
let wrong7 = wrong6 + ((so_7 gt vzero))
* after line 8
meas tran so_8 find v(so) at=24.95n > /dev/null
let wrong8 = wrong7 + ((so_8 lt vone))
* after line 9
meas tran so_9 find v(so) at=27.95n > /dev/null
let wrong9 = wrong8 + ((so_9 gt vzero))
* after line 10
meas tran so_10 find v(so) at=30.95n > /dev/null
let wrong10 = wrong9 + ((so_10 lt vone))
* after line 11
meas tran so_11 find v(so) at=33.95n > /dev/null
let wrong11 = wrong10 + ((so_11 gt vzero))
* after line 12
meas tran so_12 find v(so) at=36.95n > /dev/null
let wrong12 = wrong11 + ((so_12 lt vone))
* after line 13
meas tran so_13 find v(so) at=39.95n > /dev/null
let wrong13 = wrong12 + ((so_13 gt vzero))
* after line 14
meas tran so_14 find v(so) at=42.95n > /dev/null
let wrong14 = wrong13 + ((so_14 lt vone))
* after line 15
meas tran so_15 find v(so) at=45.95n > /dev/null
let wrong15 = wrong14 + ((so_15 gt vzero))
* after line 16
meas tran so_16 find v(so) at=48.95n > /dev/null
let wrong16 = wrong15 + ((so_16 gt vzero))
meas tran l1_16_0 find v(xbit0.q) at=48.95n > /dev/null
meas tran l1b_16_0 find v(xbit0.qb) at=48.95n > /dev/null
let wrong17 = wrong16 + ((l1_16_0 lt vone) or (l1b_16_0 gt vzero))
meas tran l2_16_0 find v(so0) at=48.95n > /dev/null
meas tran l2b_16_0 find v(sob0) at=48.95n > /dev/null
let wrong18 = wrong17 + ((l2_16_0 lt vone) or (l2b_16_0 gt vzero))
meas tran l1_16_1 find v(xbit1.q) at=48.95n > /dev/null
meas tran l1b_16_1 find v(xbit1.qb) at=48.95n > /dev/null
let wrong19 = wrong18 + ((l1_16_1 gt vzero) or (l1b_16_1 lt vone))
meas tran l2_16_1 find v(so1) at=48.95n > /dev/null
meas tran l2b_16_1 find v(sob1) at=48.95n > /dev/null
let wrong20 = wrong19 + ((l2_16_1 gt vzero) or (l2b_16_1 lt vone))
meas tran l1_16_2 find v(xbit2.q) at=48.95n > /dev/null
meas tran l1b_16_2 find v(xbit2.qb) at=48.95n > /dev/null
let wrong21 = wrong20 + ((l1_16_2 lt vone) or (l1b_16_2 gt vzero))
meas tran l2_16_2 find v(so2) at=48.95n > /dev/null
meas tran l2b_16_2 find v(sob2) at=48.95n > /dev/null
let wrong22 = wrong21 + ((l2_16_2 lt vone) or (l2b_16_2 gt vzero))
meas tran l1_16_3 find v(xbit3.q) at=48.95n > /dev/null
meas tran l1b_16_3 find v(xbit3.qb) at=48.95n > /dev/null
let wrong23 = wrong22 + ((l1_16_3 gt vzero) or (l1b_16_3 lt vone))
meas tran l2_16_3 find v(so3) at=48.95n > /dev/null
meas tran l2b_16_3 find v(sob3) at=48.95n > /dev/null
let wrong24 = wrong23 + ((l2_16_3 gt vzero) or (l2b_16_3 lt vone))
meas tran l1_16_4 find v(xbit4.q) at=48.95n > /dev/null
meas tran l1b_16_4 find v(xbit4.qb) at=48.95n > /dev/null
let wrong25 = wrong24 + ((l1_16_4 lt vone) or (l1b_16_4 gt vzero))
meas tran l2_16_4 find v(so4) at=48.95n > /dev/null
meas tran l2b_16_4 find v(sob4) at=48.95n > /dev/null
let wrong26 = wrong25 + ((l2_16_4 lt vone) or (l2b_16_4 gt vzero))
meas tran l1_16_5 find v(xbit5.q) at=48.95n > /dev/null
meas tran l1b_16_5 find v(xbit5.qb) at=48.95n > /dev/null
let wrong27 = wrong26 + ((l1_16_5 gt vzero) or (l1b_16_5 lt vone))
meas tran l2_16_5 find v(so5) at=48.95n > /dev/null
meas tran l2b_16_5 find v(sob5) at=48.95n > /dev/null
let wrong28 = wrong27 + ((l2_16_5 gt vzero) or (l2b_16_5 lt vone))
meas tran l1_16_6 find v(xbit6.q) at=48.95n > /dev/null
meas tran l1b_16_6 find v(xbit6.qb) at=48.95n > /dev/null
let wrong29 = wrong28 + ((l1_16_6 lt vone) or (l1b_16_6 gt vzero))
meas tran l2_16_6 find v(so6) at=48.95n > /dev/null
meas tran l2b_16_6 find v(sob6) at=48.95n > /dev/null
let wrong30 = wrong29 + ((l2_16_6 lt vone) or (l2b_16_6 gt vzero))
meas tran l1_16_7 find v(xbit7.q) at=48.95n > /dev/null
meas tran l1b_16_7 find v(xbit7.qb) at=48.95n > /dev/null
let wrong31 = wrong30 + ((l1_16_7 gt vzero) or (l1b_16_7 lt vone))
meas tran l2_16_7 find v(so7) at=48.95n > /dev/null
meas tran l2b_16_7 find v(sob7) at=48.95n > /dev/null
let wrong32 = wrong31 + ((l2_16_7 gt vzero) or (l2b_16_7 lt vone))
meas tran l1_16_8 find v(xbit8.q) at=48.95n > /dev/null
meas tran l1b_16_8 find v(xbit8.qb) at=48.95n > /dev/null
let wrong33 = wrong32 + ((l1_16_8 lt vone) or (l1b_16_8 gt vzero))
meas tran l2_16_8 find v(so8) at=48.95n > /dev/null
meas tran l2b_16_8 find v(sob8) at=48.95n > /dev/null
let wrong34 = wrong33 + ((l2_16_8 lt vone) or (l2b_16_8 gt vzero))
meas tran l1_16_9 find v(xbit9.q) at=48.95n > /dev/null
meas tran l1b_16_9 find v(xbit9.qb) at=48.95n > /dev/null
let wrong35 = wrong34 + ((l1_16_9 gt vzero) or (l1b_16_9 lt vone))
meas tran l2_16_9 find v(so9) at=48.95n > /dev/null
meas tran l2b_16_9 find v(sob9) at=48.95n > /dev/null
let wrong36 = wrong35 + ((l2_16_9 gt vzero) or (l2b_16_9 lt vone))
meas tran l1_16_10 find v(xbit10.q) at=48.95n > /dev/null
meas tran l1b_16_10 find v(xbit10.qb) at=48.95n > /dev/null
let wrong37 = wrong36 + ((l1_16_10 lt vone) or (l1b_16_10 gt vzero))
meas tran l2_16_10 find v(so10) at=48.95n > /dev/null
meas tran l2b_16_10 find v(sob10) at=48.95n > /dev/null
let wrong38 = wrong37 + ((l2_16_10 lt vone) or (l2b_16_10 gt vzero))
meas tran l1_16_11 find v(xbit11.q) at=48.95n > /dev/null
meas tran l1b_16_11 find v(xbit11.qb) at=48.95n > /dev/null
let wrong39 = wrong38 + ((l1_16_11 gt vzero) or (l1b_16_11 lt vone))
meas tran l2_16_11 find v(so11) at=48.95n > /dev/null
meas tran l2b_16_11 find v(sob11) at=48.95n > /dev/null
let wrong40 = wrong39 + ((l2_16_11 gt vzero) or (l2b_16_11 lt vone))
meas tran l1_16_12 find v(xbit12.q) at=48.95n > /dev/null
meas tran l1b_16_12 find v(xbit12.qb) at=48.95n > /dev/null
let wrong41 = wrong40 + ((l1_16_12 lt vone) or (l1b_16_12 gt vzero))
meas tran l2_16_12 find v(so12) at=48.95n > /dev/null
meas tran l2b_16_12 find v(sob12) at=48.95n > /dev/null
let wrong42 = wrong41 + ((l2_16_12 lt vone) or (l2b_16_12 gt vzero))
meas tran l1_16_13 find v(xbit13.q) at=48.95n > /dev/null
meas tran l1b_16_13 find v(xbit13.qb) at=48.95n > /dev/null
let wrong43 = wrong42 + ((l1_16_13 gt vzero) or (l1b_16_13 lt vone))
meas tran l2_16_13 find v(so13) at=48.95n > /dev/null
meas tran l2b_16_13 find v(sob13) at=48.95n > /dev/null
let wrong44 = wrong43 + ((l2_16_13 gt vzero) or (l2b_16_13 lt vone))
meas tran l1_16_14 find v(xbit14.q) at=48.95n > /dev/null
meas tran l1b_16_14 find v(xbit14.qb) at=48.95n > /dev/null
let wrong45 = wrong44 + ((l1_16_14 lt vone) or (l1b_16_14 gt vzero))
meas tran l2_16_14 find v(so14) at=48.95n > /dev/null
meas tran l2b_16_14 find v(sob14) at=48.95n > /dev/null
let wrong46 = wrong45 + ((l2_16_14 lt vone) or (l2b_16_14 gt vzero))
meas tran l1_16_15 find v(xbit15.q) at=48.95n > /dev/null
meas tran l1b_16_15 find v(xbit15.qb) at=48.95n > /dev/null
let wrong47 = wrong46 + ((l1_16_15 gt vzero) or (l1b_16_15 lt vone))
meas tran l2_16_15 find v(so15) at=48.95n > /dev/null
meas tran l2b_16_15 find v(sob15) at=48.95n > /dev/null
let wrong48 = wrong47 + ((l2_16_15 gt vzero) or (l2b_16_15 lt vone))
meas tran l1_16_next find v(xnext.q) at=48.95n > /dev/null
meas tran l1b_16_next find v(xnext.qb) at=48.95n > /dev/null
let wrong49 = wrong48 + ((l1_16_next gt vzero) or (l1b_16_next lt vone))
meas tran l2_16_next find v(so_next) at=48.95n > /dev/null
meas tran l2b_16_next find v(sob_next) at=48.95n > /dev/null
let wrong50 = wrong49 + ((l2_16_next gt vzero) or (l2b_16_next lt vone))
* after line 17
meas tran so_17 find v(so) at=51.95n > /dev/null
let wrong51 = wrong50 + ((so_17 lt vone))
* after line 18
meas tran so_18 find v(so) at=54.95n > /dev/null
let wrong52 = wrong51 + ((so_18 gt vzero))
* after line 19
meas tran so_19 find v(so) at=57.95n > /dev/null
let wrong53 = wrong52 + ((so_19 lt vone))
* after line 20
meas tran so_20 find v(so) at=60.95n > /dev/null
let wrong54 = wrong53 + ((so_20 gt vzero))
* after line 21
meas tran so_21 find v(so) at=63.95n > /dev/null
let wrong55 = wrong54 + ((so_21 lt vone))
* after line 22
meas tran so_22 find v(so) at=66.95n > /dev/null
let wrong56 = wrong55 + ((so_22 gt vzero))
* after line 23
meas tran so_23 find v(so) at=69.95n > /dev/null
let wrong57 = wrong56 + ((so_23 lt vone))
* after line 24
meas tran so_24 find v(so) at=72.95n > /dev/null
let wrong58 = wrong57 + ((so_24 gt vzero))
* after line 25
meas tran so_25 find v(so) at=75.95n > /dev/null
let wrong59 = wrong58 + ((so_25 lt vone))
* after line 26
meas tran so_26 find v(so) at=78.95n > /dev/null
let wrong60 = wrong59 + ((so_26 gt vzero))
* after line 27
meas tran so_27 find v(so) at=81.95n > /dev/null
let wrong61 = wrong60 + ((so_27 lt vone))
* after line 28
meas tran so_28 find v(so) at=84.95n > /dev/null
let wrong62 = wrong61 + ((so_28 gt vzero))
* after line 29
meas tran so_29 find v(so) at=87.95n > /dev/null
let wrong63 = wrong62 + ((so_29 lt vone))
* after line 30
meas tran so_30 find v(so) at=90.95n > /dev/null
let wrong64 = wrong63 + ((so_30 gt vzero))
* after line 31
meas tran so_31 find v(so) at=93.95n > /dev/null
let wrong65 = wrong64 + ((so_31 lt vone))
* after line 32
meas tran so_32 find v(so) at=96.95n > /dev/null
let wrong66 = wrong65 + ((so_32 lt vone))
meas tran l1_32_0 find v(xbit0.q) at=96.95n > /dev/null
meas tran l1b_32_0 find v(xbit0.qb) at=96.95n > /dev/null
let wrong67 = wrong66 + ((l1_32_0 gt vzero) or (l1b_32_0 lt vone))
meas tran l2_32_0 find v(so0) at=96.95n > /dev/null
meas tran l2b_32_0 find v(sob0) at=96.95n > /dev/null
let wrong68 = wrong67 + ((l2_32_0 gt vzero) or (l2b_32_0 lt vone))
meas tran l1_32_1 find v(xbit1.q) at=96.95n > /dev/null
meas tran l1b_32_1 find v(xbit1.qb) at=96.95n > /dev/null
let wrong69 = wrong68 + ((l1_32_1 gt vzero) or (l1b_32_1 lt vone))
meas tran l2_32_1 find v(so1) at=96.95n > /dev/null
meas tran l2b_32_1 find v(sob1) at=96.95n > /dev/null
let wrong70 = wrong69 + ((l2_32_1 gt vzero) or (l2b_32_1 lt vone))
meas tran l1_32_2 find v(xbit2.q) at=96.95n > /dev/null
meas tran l1b_32_2 find v(xbit2.qb) at=96.95n > /dev/null
let wrong71 = wrong70 + ((l1_32_2 gt vzero) or (l1b_32_2 lt vone))
meas tran l2_32_2 find v(so2) at=96.95n > /dev/null
meas tran l2b_32_2 find v(sob2) at=96.95n > /dev/null
let wrong72 = wrong71 + ((l2_32_2 gt vzero) or (l2b_32_2 lt vone))
meas tran l1_32_3 find v(xbit3.q) at=96.95n > /dev/null
meas tran l1b_32_3 find v(xbit3.qb) at=96.95n > /dev/null
let wrong73 = wrong72 + ((l1_32_3 gt vzero) or (l1b_32_3 lt vone))
meas tran l2_32_3 find v(so3) at=96.95n > /dev/null
meas tran l2b_32_3 find v(sob3) at=96.95n > /dev/null
let wrong74 = wrong73 + ((l2_32_3 gt vzero) or (l2b_32_3 lt vone))
meas tran l1_32_4 find v(xbit4.q) at=96.95n > /dev/null
meas tran l1b_32_4 find v(xbit4.qb) at=96.95n > /dev/null
let wrong75 = wrong74 + ((l1_32_4 gt vzero) or (l1b_32_4 lt vone))
meas tran l2_32_4 find v(so4) at=96.95n > /dev/null
meas tran l2b_32_4 find v(sob4) at=96.95n > /dev/null
let wrong76 = wrong75 + ((l2_32_4 gt vzero) or (l2b_32_4 lt vone))
meas tran l1_32_5 find v(xbit5.q) at=96.95n > /dev/null
meas tran l1b_32_5 find v(xbit5.qb) at=96.95n > /dev/null
let wrong77 = wrong76 + ((l1_32_5 gt vzero) or (l1b_32_5 lt vone))
meas tran l2_32_5 find v(so5) at=96.95n > /dev/null
meas tran l2b_32_5 find v(sob5) at=96.95n > /dev/null
let wrong78 = wrong77 + ((l2_32_5 gt vzero) or (l2b_32_5 lt vone))
meas tran l1_32_6 find v(xbit6.q) at=96.95n > /dev/null
meas tran l1b_32_6 find v(xbit6.qb) at=96.95n > /dev/null
let wrong79 = wrong78 + ((l1_32_6 gt vzero) or (l1b_32_6 lt vone))
meas tran l2_32_6 find v(so6) at=96.95n > /dev/null
meas tran l2b_32_6 find v(sob6) at=96.95n > /dev/null
let wrong80 = wrong79 + ((l2_32_6 gt vzero) or (l2b_32_6 lt vone))
meas tran l1_32_7 find v(xbit7.q) at=96.95n > /dev/null
meas tran l1b_32_7 find v(xbit7.qb) at=96.95n > /dev/null
let wrong81 = wrong80 + ((l1_32_7 gt vzero) or (l1b_32_7 lt vone))
meas tran l2_32_7 find v(so7) at=96.95n > /dev/null
meas tran l2b_32_7 find v(sob7) at=96.95n > /dev/null
let wrong82 = wrong81 + ((l2_32_7 gt vzero) or (l2b_32_7 lt vone))
meas tran l1_32_8 find v(xbit8.q) at=96.95n > /dev/null
meas tran l1b_32_8 find v(xbit8.qb) at=96.95n > /dev/null
let wrong83 = wrong82 + ((l1_32_8 gt vzero) or (l1b_32_8 lt vone))
meas tran l2_32_8 find v(so8) at=96.95n > /dev/null
meas tran l2b_32_8 find v(sob8) at=96.95n > /dev/null
let wrong84 = wrong83 + ((l2_32_8 gt vzero) or (l2b_32_8 lt vone))
meas tran l1_32_9 find v(xbit9.q) at=96.95n > /dev/null
meas tran l1b_32_9 find v(xbit9.qb) at=96.95n > /dev/null
let wrong85 = wrong84 + ((l1_32_9 gt vzero) or (l1b_32_9 lt vone))
meas tran l2_32_9 find v(so9) at=96.95n > /dev/null
meas tran l2b_32_9 find v(sob9) at=96.95n > /dev/null
let wrong86 = wrong85 + ((l2_32_9 gt vzero) or (l2b_32_9 lt vone))
meas tran l1_32_10 find v(xbit10.q) at=96.95n > /dev/null
meas tran l1b_32_10 find v(xbit10.qb) at=96.95n > /dev/null
let wrong87 = wrong86 + ((l1_32_10 gt vzero) or (l1b_32_10 lt vone))
meas tran l2_32_10 find v(so10) at=96.95n > /dev/null
meas tran l2b_32_10 find v(sob10) at=96.95n > /dev/null
let wrong88 = wrong87 + ((l2_32_10 gt vzero) or (l2b_32_10 lt vone))
meas tran l1_32_11 find v(xbit11.q) at=96.95n > /dev/null
meas tran l1b_32_11 find v(xbit11.qb) at=96.95n > /dev/null
let wrong89 = wrong88 + ((l1_32_11 gt vzero) or (l1b_32_11 lt vone))
meas tran l2_32_11 find v(so11) at=96.95n > /dev/null
meas tran l2b_32_11 find v(sob11) at=96.95n > /dev/null
let wrong90 = wrong89 + ((l2_32_11 gt vzero) or (l2b_32_11 lt vone))
meas tran l1_32_12 find v(xbit12.q) at=96.95n > /dev/null
meas tran l1b_32_12 find v(xbit12.qb) at=96.95n > /dev/null
let wrong91 = wrong90 + ((l1_32_12 gt vzero) or (l1b_32_12 lt vone))
meas tran l2_32_12 find v(so12) at=96.95n > /dev/null
meas tran l2b_32_12 find v(sob12) at=96.95n > /dev/null
let wrong92 = wrong91 + ((l2_32_12 gt vzero) or (l2b_32_12 lt vone))
meas tran l1_32_13 find v(xbit13.q) at=96.95n > /dev/null
meas tran l1b_32_13 find v(xbit13.qb) at=96.95n > /dev/null
let wrong93 = wrong92 + ((l1_32_13 gt vzero) or (l1b_32_13 lt vone))
meas tran l2_32_13 find v(so13) at=96.95n > /dev/null
meas tran l2b_32_13 find v(sob13) at=96.95n > /dev/null
let wrong94 = wrong93 + ((l2_32_13 gt vzero) or (l2b_32_13 lt vone))
meas tran l1_32_14 find v(xbit14.q) at=96.95n > /dev/null
meas tran l1b_32_14 find v(xbit14.qb) at=96.95n > /dev/null
let wrong95 = wrong94 + ((l1_32_14 gt vzero) or (l1b_32_14 lt vone))
meas tran l2_32_14 find v(so14) at=96.95n > /dev/null
meas tran l2b_32_14 find v(sob14) at=96.95n > /dev/null
let wrong96 = wrong95 + ((l2_32_14 gt vzero) or (l2b_32_14 lt vone))
meas tran l1_32_15 find v(xbit15.q) at=96.95n > /dev/null
meas tran l1b_32_15 find v(xbit15.qb) at=96.95n > /dev/null
let wrong97 = wrong96 + ((l1_32_15 lt vone) or (l1b_32_15 gt vzero))
meas tran l2_32_15 find v(so15) at=96.95n > /dev/null
meas tran l2b_32_15 find v(sob15) at=96.95n > /dev/null
let wrong98 = wrong97 + ((l2_32_15 lt vone) or (l2b_32_15 gt vzero))
meas tran l1_32_next find v(xnext.q) at=96.95n > /dev/null
meas tran l1b_32_next find v(xnext.qb) at=96.95n > /dev/null
let wrong99 = wrong98 + ((l1_32_next lt vone) or (l1b_32_next gt vzero))
meas tran l2_32_next find v(so_next) at=96.95n > /dev/null
meas tran l2b_32_next find v(sob_next) at=96.95n > /dev/null
let wrong100 = wrong99 + ((l2_32_next lt vone) or (l2b_32_next gt vzero))
* after line 33
meas tran so_33 find v(so) at=99.95n > /dev/null
let wrong101 = wrong100 + ((so_33 lt vone))
meas tran l1_33_0 find v(xbit0.q) at=99.95n > /dev/null
meas tran l1b_33_0 find v(xbit0.qb) at=99.95n > /dev/null
let wrong102 = wrong101 + ((l1_33_0 gt vzero) or (l1b_33_0 lt vone))
meas tran l2_33_0 find v(so0) at=99.95n > /dev/null
meas tran l2b_33_0 find v(sob0) at=99.95n > /dev/null
let wrong103 = wrong102 + ((l2_33_0 gt vzero) or (l2b_33_0 lt vone))
meas tran l1_33_1 find v(xbit1.q) at=99.95n > /dev/null
meas tran l1b_33_1 find v(xbit1.qb) at=99.95n > /dev/null
let wrong104 = wrong103 + ((l1_33_1 gt vzero) or (l1b_33_1 lt vone))
meas tran l2_33_1 find v(so1) at=99.95n > /dev/null
meas tran l2b_33_1 find v(sob1) at=99.95n > /dev/null
let wrong105 = wrong104 + ((l2_33_1 gt vzero) or (l2b_33_1 lt vone))
meas tran l1_33_2 find v(xbit2.q) at=99.95n > /dev/null
meas tran l1b_33_2 find v(xbit2.qb) at=99.95n > /dev/null
let wrong106 = wrong105 + ((l1_33_2 gt vzero) or (l1b_33_2 lt vone))
meas tran l2_33_2 find v(so2) at=99.95n > /dev/null
meas tran l2b_33_2 find v(sob2) at=99.95n > /dev/null
let wrong107 = wrong106 + ((l2_33_2 gt vzero) or (l2b_33_2 lt vone))
meas tran l1_33_3 find v(xbit3.q) at=99.95n > /dev/null
meas tran l1b_33_3 find v(xbit3.qb) at=99.95n > /dev/null
let wrong108 = wrong107 + ((l1_33_3 gt vzero) or (l1b_33_3 lt vone))
meas tran l2_33_3 find v(so3) at=99.95n > /dev/null
meas tran l2b_33_3 find v(sob3) at=99.95n > /dev/null
let wrong109 = wrong108 + ((l2_33_3 gt vzero) or (l2b_33_3 lt vone))
meas tran l1_33_4 find v(xbit4.q) at=99.95n > /dev/null
meas tran l1b_33_4 find v(xbit4.qb) at=99.95n > /dev/null
let wrong110 = wrong109 + ((l1_33_4 gt vzero) or (l1b_33_4 lt vone))
meas tran l2_33_4 find v(so4) at=99.95n > /dev/null
meas tran l2b_33_4 find v(sob4) at=99.95n > /dev/null
let wrong111 = wrong110 + ((l2_33_4 gt vzero) or (l2b_33_4 lt vone))
meas tran l1_33_5 find v(xbit5.q) at=99.95n > /dev/null
meas tran l1b_33_5 find v(xbit5.qb) at=99.95n > /dev/null
let wrong112 = wrong111 + ((l1_33_5 gt vzero) or (l1b_33_5 lt vone))
meas tran l2_33_5 find v(so5) at=99.95n > /dev/null
meas tran l2b_33_5 find v(sob5) at=99.95n > /dev/null
let wrong113 = wrong112 + ((l2_33_5 gt vzero) or (l2b_33_5 lt vone))
meas tran l1_33_6 find v(xbit6.q) at=99.95n > /dev/null
meas tran l1b_33_6 find v(xbit6.qb) at=99.95n > /dev/null
let wrong114 = wrong113 + ((l1_33_6 gt vzero) or (l1b_33_6 lt vone))
meas tran l2_33_6 find v(so6) at=99.95n > /dev/null
meas tran l2b_33_6 find v(sob6) at=99.95n > /dev/null
let wrong115 = wrong114 + ((l2_33_6 gt vzero) or (l2b_33_6 lt vone))
meas tran l1_33_7 find v(xbit7.q) at=99.95n > /dev/null
meas tran l1b_33_7 find v(xbit7.qb) at=99.95n > /dev/null
let wrong116 = wrong115 + ((l1_33_7 gt vzero) or (l1b_33_7 lt vone))
meas tran l2_33_7 find v(so7) at=99.95n > /dev/null
meas tran l2b_33_7 find v(sob7) at=99.95n > /dev/null
let wrong117 = wrong116 + ((l2_33_7 gt vzero) or (l2b_33_7 lt vone))
meas tran l1_33_8 find v(xbit8.q) at=99.95n > /dev/null
meas tran l1b_33_8 find v(xbit8.qb) at=99.95n > /dev/null
let wrong118 = wrong117 + ((l1_33_8 gt vzero) or (l1b_33_8 lt vone))
meas tran l2_33_8 find v(so8) at=99.95n > /dev/null
meas tran l2b_33_8 find v(sob8) at=99.95n > /dev/null
let wrong119 = wrong118 + ((l2_33_8 gt vzero) or (l2b_33_8 lt vone))
meas tran l1_33_9 find v(xbit9.q) at=99.95n > /dev/null
meas tran l1b_33_9 find v(xbit9.qb) at=99.95n > /dev/null
let wrong120 = wrong119 + ((l1_33_9 gt vzero) or (l1b_33_9 lt vone))
meas tran l2_33_9 find v(so9) at=99.95n > /dev/null
meas tran l2b_33_9 find v(sob9) at=99.95n > /dev/null
let wrong121 = wrong120 + ((l2_33_9 gt vzero) or (l2b_33_9 lt vone))
meas tran l1_33_10 find v(xbit10.q) at=99.95n > /dev/null
meas tran l1b_33_10 find v(xbit10.qb) at=99.95n > /dev/null
let wrong122 = wrong121 + ((l1_33_10 gt vzero) or (l1b_33_10 lt vone))
meas tran l2_33_10 find v(so10) at=99.95n > /dev/null
meas tran l2b_33_10 find v(sob10) at=99.95n > /dev/null
let wrong123 = wrong122 + ((l2_33_10 gt vzero) or (l2b_33_10 lt vone))
meas tran l1_33_11 find v(xbit11.q) at=99.95n > /dev/null
meas tran l1b_33_11 find v(xbit11.qb) at=99.95n > /dev/null
let wrong124 = wrong123 + ((l1_33_11 gt vzero) or (l1b_33_11 lt vone))
meas tran l2_33_11 find v(so11) at=99.95n > /dev/null
meas tran l2b_33_11 find v(sob11) at=99.95n > /dev/null
let wrong125 = wrong124 + ((l2_33_11 gt vzero) or (l2b_33_11 lt vone))
meas tran l1_33_12 find v(xbit12.q) at=99.95n > /dev/null
meas tran l1b_33_12 find v(xbit12.qb) at=99.95n > /dev/null
let wrong126 = wrong125 + ((l1_33_12 gt vzero) or (l1b_33_12 lt vone))
meas tran l2_33_12 find v(so12) at=99.95n > /dev/null
meas tran l2b_33_12 find v(sob12) at=99.95n > /dev/null
let wrong127 = wrong126 + ((l2_33_12 gt vzero) or (l2b_33_12 lt vone))
meas tran l1_33_13 find v(xbit13.q) at=99.95n > /dev/null
meas tran l1b_33_13 find v(xbit13.qb) at=99.95n > /dev/null
let wrong128 = wrong127 + ((l1_33_13 gt vzero) or (l1b_33_13 lt vone))
meas tran l2_33_13 find v(so13) at=99.95n > /dev/null
meas tran l2b_33_13 find v(sob13) at=99.95n > /dev/null
let wrong129 = wrong128 + ((l2_33_13 gt vzero) or (l2b_33_13 lt vone))
meas tran l1_33_14 find v(xbit14.q) at=99.95n > /dev/null
meas tran l1b_33_14 find v(xbit14.qb) at=99.95n > /dev/null
let wrong130 = wrong129 + ((l1_33_14 gt vzero) or (l1b_33_14 lt vone))
meas tran l2_33_14 find v(so14) at=99.95n > /dev/null
meas tran l2b_33_14 find v(sob14) at=99.95n > /dev/null
let wrong131 = wrong130 + ((l2_33_14 gt vzero) or (l2b_33_14 lt vone))
meas tran l1_33_15 find v(xbit15.q) at=99.95n > /dev/null
meas tran l1b_33_15 find v(xbit15.qb) at=99.95n > /dev/null
let wrong132 = wrong131 + ((l1_33_15 lt vone) or (l1b_33_15 gt vzero))
meas tran l2_33_15 find v(so15) at=99.95n > /dev/null
meas tran l2b_33_15 find v(sob15) at=99.95n > /dev/null
let wrong133 = wrong132 + ((l2_33_15 lt vone) or (l2b_33_15 gt vzero))
meas tran l1_33_next find v(xnext.q) at=99.95n > /dev/null
meas tran l1b_33_next find v(xnext.qb) at=99.95n > /dev/null
let wrong134 = wrong133 + ((l1_33_next lt vone) or (l1b_33_next gt vzero))
meas tran l2_33_next find v(so_next) at=99.95n > /dev/null
meas tran l2b_33_next find v(sob_next) at=99.95n > /dev/null
let wrong135 = wrong134 + ((l2_33_next lt vone) or (l2b_33_next gt vzero))
* after line 34
meas tran so_34 find v(so) at=102.95n > /dev/null
let wrong136 = wrong135 + ((so_34 gt vzero))
* after line 35
meas tran so_35 find v(so) at=105.95n > /dev/null
let wrong137 = wrong136 + ((so_35 gt vzero))
* after line 36
meas tran so_36 find v(so) at=108.95n > /dev/null
let wrong138 = wrong137 + ((so_36 gt vzero))
* after line 37
meas tran so_37 find v(so) at=111.95n > /dev/null
let wrong139 = wrong138 + ((so_37 gt vzero))
* after line 38
meas tran so_38 find v(so) at=114.95n > /dev/null
let wrong140 = wrong139 + ((so_38 gt vzero))
* after line 39
meas tran so_39 find v(so) at=117.95n > /dev/null
let wrong141 = wrong140 + ((so_39 gt vzero))
* after line 40
meas tran so_40 find v(so) at=120.95n > /dev/null
let wrong142 = wrong141 + ((so_40 gt vzero))
* after line 41
meas tran so_41 find v(so) at=123.95n > /dev/null
let wrong143 = wrong142 + ((so_41 gt vzero))
* after line 42
meas tran so_42 find v(so) at=126.95n > /dev/null
let wrong144 = wrong143 + ((so_42 gt vzero))
* after line 43
meas tran so_43 find v(so) at=129.95n > /dev/null
let wrong145 = wrong144 + ((so_43 gt vzero))
* after line 44
meas tran so_44 find v(so) at=132.95n > /dev/null
let wrong146 = wrong145 + ((so_44 gt vzero))
* after line 45
meas tran so_45 find v(so) at=135.95n > /dev/null
let wrong147 = wrong146 + ((so_45 gt vzero))
* after line 46
meas tran so_46 find v(so) at=138.95n > /dev/null
let wrong148 = wrong147 + ((so_46 gt vzero))
* after line 47
meas tran so_47 find v(so) at=141.95n > /dev/null
let wrong149 = wrong148 + ((so_47 gt vzero))
* after line 48
meas tran so_48 find v(so) at=144.95n > /dev/null
let wrong150 = wrong149 + ((so_48 gt vzero))
* after line 49
meas tran so_49 find v(so) at=147.95n > /dev/null
let wrong151 = wrong150 + ((so_49 lt vone))
meas tran l1_49_0 find v(xbit0.q) at=147.95n > /dev/null
meas tran l1b_49_0 find v(xbit0.qb) at=147.95n > /dev/null
let wrong152 = wrong151 + ((l1_49_0 gt vzero) or (l1b_49_0 lt vone))
meas tran l2_49_0 find v(so0) at=147.95n > /dev/null
meas tran l2b_49_0 find v(sob0) at=147.95n > /dev/null
let wrong153 = wrong152 + ((l2_49_0 gt vzero) or (l2b_49_0 lt vone))
meas tran l1_49_1 find v(xbit1.q) at=147.95n > /dev/null
meas tran l1b_49_1 find v(xbit1.qb) at=147.95n > /dev/null
let wrong154 = wrong153 + ((l1_49_1 lt vone) or (l1b_49_1 gt vzero))
meas tran l2_49_1 find v(so1) at=147.95n > /dev/null
meas tran l2b_49_1 find v(sob1) at=147.95n > /dev/null
let wrong155 = wrong154 + ((l2_49_1 lt vone) or (l2b_49_1 gt vzero))
meas tran l1_49_2 find v(xbit2.q) at=147.95n > /dev/null
meas tran l1b_49_2 find v(xbit2.qb) at=147.95n > /dev/null
let wrong156 = wrong155 + ((l1_49_2 gt vzero) or (l1b_49_2 lt vone))
meas tran l2_49_2 find v(so2) at=147.95n > /dev/null
meas tran l2b_49_2 find v(sob2) at=147.95n > /dev/null
let wrong157 = wrong156 + ((l2_49_2 gt vzero) or (l2b_49_2 lt vone))
meas tran l1_49_3 find v(xbit3.q) at=147.95n > /dev/null
meas tran l1b_49_3 find v(xbit3.qb) at=147.95n > /dev/null
let wrong158 = wrong157 + ((l1_49_3 lt vone) or (l1b_49_3 gt vzero))
meas tran l2_49_3 find v(so3) at=147.95n > /dev/null
meas tran l2b_49_3 find v(sob3) at=147.95n > /dev/null
let wrong159 = wrong158 + ((l2_49_3 lt vone) or (l2b_49_3 gt vzero))
meas tran l1_49_4 find v(xbit4.q) at=147.95n > /dev/null
meas tran l1b_49_4 find v(xbit4.qb) at=147.95n > /dev/null
let wrong160 = wrong159 + ((l1_49_4 gt vzero) or (l1b_49_4 lt vone))
meas tran l2_49_4 find v(so4) at=147.95n > /dev/null
meas tran l2b_49_4 find v(sob4) at=147.95n > /dev/null
let wrong161 = wrong160 + ((l2_49_4 gt vzero) or (l2b_49_4 lt vone))
meas tran l1_49_5 find v(xbit5.q) at=147.95n > /dev/null
meas tran l1b_49_5 find v(xbit5.qb) at=147.95n > /dev/null
let wrong162 = wrong161 + ((l1_49_5 lt vone) or (l1b_49_5 gt vzero))
meas tran l2_49_5 find v(so5) at=147.95n > /dev/null
meas tran l2b_49_5 find v(sob5) at=147.95n > /dev/null
let wrong163 = wrong162 + ((l2_49_5 lt vone) or (l2b_49_5 gt vzero))
meas tran l1_49_6 find v(xbit6.q) at=147.95n > /dev/null
meas tran l1b_49_6 find v(xbit6.qb) at=147.95n > /dev/null
let wrong164 = wrong163 + ((l1_49_6 gt vzero) or (l1b_49_6 lt vone))
meas tran l2_49_6 find v(so6) at=147.95n > /dev/null
meas tran l2b_49_6 find v(sob6) at=147.95n > /dev/null
let wrong165 = wrong164 + ((l2_49_6 gt vzero) or (l2b_49_6 lt vone))
meas tran l1_49_7 find v(xbit7.q) at=147.95n > /dev/null
meas tran l1b_49_7 find v(xbit7.qb) at=147.95n > /dev/null
let wrong166 = wrong165 + ((l1_49_7 lt vone) or (l1b_49_7 gt vzero))
meas tran l2_49_7 find v(so7) at=147.95n > /dev/null
meas tran l2b_49_7 find v(sob7) at=147.95n > /dev/null
let wrong167 = wrong166 + ((l2_49_7 lt vone) or (l2b_49_7 gt vzero))
meas tran l1_49_8 find v(xbit8.q) at=147.95n > /dev/null
meas tran l1b_49_8 find v(xbit8.qb) at=147.95n > /dev/null
let wrong168 = wrong167 + ((l1_49_8 gt vzero) or (l1b_49_8 lt vone))
meas tran l2_49_8 find v(so8) at=147.95n > /dev/null
meas tran l2b_49_8 find v(sob8) at=147.95n > /dev/null
let wrong169 = wrong168 + ((l2_49_8 gt vzero) or (l2b_49_8 lt vone))
meas tran l1_49_9 find v(xbit9.q) at=147.95n > /dev/null
meas tran l1b_49_9 find v(xbit9.qb) at=147.95n > /dev/null
let wrong170 = wrong169 + ((l1_49_9 lt vone) or (l1b_49_9 gt vzero))
meas tran l2_49_9 find v(so9) at=147.95n > /dev/null
meas tran l2b_49_9 find v(sob9) at=147.95n > /dev/null
let wrong171 = wrong170 + ((l2_49_9 lt vone) or (l2b_49_9 gt vzero))
meas tran l1_49_10 find v(xbit10.q) at=147.95n > /dev/null
meas tran l1b_49_10 find v(xbit10.qb) at=147.95n > /dev/null
let wrong172 = wrong171 + ((l1_49_10 gt vzero) or (l1b_49_10 lt vone))
meas tran l2_49_10 find v(so10) at=147.95n > /dev/null
meas tran l2b_49_10 find v(sob10) at=147.95n > /dev/null
let wrong173 = wrong172 + ((l2_49_10 gt vzero) or (l2b_49_10 lt vone))
meas tran l1_49_11 find v(xbit11.q) at=147.95n > /dev/null
meas tran l1b_49_11 find v(xbit11.qb) at=147.95n > /dev/null
let wrong174 = wrong173 + ((l1_49_11 lt vone) or (l1b_49_11 gt vzero))
meas tran l2_49_11 find v(so11) at=147.95n > /dev/null
meas tran l2b_49_11 find v(sob11) at=147.95n > /dev/null
let wrong175 = wrong174 + ((l2_49_11 lt vone) or (l2b_49_11 gt vzero))
meas tran l1_49_12 find v(xbit12.q) at=147.95n > /dev/null
meas tran l1b_49_12 find v(xbit12.qb) at=147.95n > /dev/null
let wrong176 = wrong175 + ((l1_49_12 gt vzero) or (l1b_49_12 lt vone))
meas tran l2_49_12 find v(so12) at=147.95n > /dev/null
meas tran l2b_49_12 find v(sob12) at=147.95n > /dev/null
let wrong177 = wrong176 + ((l2_49_12 gt vzero) or (l2b_49_12 lt vone))
meas tran l1_49_13 find v(xbit13.q) at=147.95n > /dev/null
meas tran l1b_49_13 find v(xbit13.qb) at=147.95n > /dev/null
let wrong178 = wrong177 + ((l1_49_13 lt vone) or (l1b_49_13 gt vzero))
meas tran l2_49_13 find v(so13) at=147.95n > /dev/null
meas tran l2b_49_13 find v(sob13) at=147.95n > /dev/null
let wrong179 = wrong178 + ((l2_49_13 lt vone) or (l2b_49_13 gt vzero))
meas tran l1_49_14 find v(xbit14.q) at=147.95n > /dev/null
meas tran l1b_49_14 find v(xbit14.qb) at=147.95n > /dev/null
let wrong180 = wrong179 + ((l1_49_14 gt vzero) or (l1b_49_14 lt vone))
meas tran l2_49_14 find v(so14) at=147.95n > /dev/null
meas tran l2b_49_14 find v(sob14) at=147.95n > /dev/null
let wrong181 = wrong180 + ((l2_49_14 gt vzero) or (l2b_49_14 lt vone))
meas tran l1_49_15 find v(xbit15.q) at=147.95n > /dev/null
meas tran l1b_49_15 find v(xbit15.qb) at=147.95n > /dev/null
let wrong182 = wrong181 + ((l1_49_15 lt vone) or (l1b_49_15 gt vzero))
meas tran l2_49_15 find v(so15) at=147.95n > /dev/null
meas tran l2b_49_15 find v(sob15) at=147.95n > /dev/null
let wrong183 = wrong182 + ((l2_49_15 lt vone) or (l2b_49_15 gt vzero))
meas tran l1_49_next find v(xnext.q) at=147.95n > /dev/null
meas tran l1b_49_next find v(xnext.qb) at=147.95n > /dev/null
let wrong184 = wrong183 + ((l1_49_next gt vzero) or (l1b_49_next lt vone))
meas tran l2_49_next find v(so_next) at=147.95n > /dev/null
meas tran l2b_49_next find v(sob_next) at=147.95n > /dev/null
let wrong185 = wrong184 + ((l2_49_next gt vzero) or (l2b_49_next lt vone))

let errors = wrong185
print errors

* delay from the scb pin to so on every shift that moves so, with every bit right
if errors eq 0
  let vhalf = 0.5*$&vsup
  meas tran tso_1 trig v(scb) val=$&vhalf td=2.4n rise=1 targ v(so) val=$&vhalf td=2.4n fall=1 > /dev/null
  let slowest1 = tso_1
  meas tran tso_2 trig v(scb) val=$&vhalf td=5.4n rise=1 targ v(so) val=$&vhalf td=5.4n rise=1 > /dev/null
  let slowest2 = (slowest1 + tso_2 + abs(slowest1 - tso_2))/2
  meas tran tso_3 trig v(scb) val=$&vhalf td=8.4n rise=1 targ v(so) val=$&vhalf td=8.4n fall=1 > /dev/null
  let slowest3 = (slowest2 + tso_3 + abs(slowest2 - tso_3))/2
  meas tran tso_4 trig v(scb) val=$&vhalf td=11.4n rise=1 targ v(so) val=$&vhalf td=11.4n rise=1 > /dev/null
  let slowest4 = (slowest3 + tso_4 + abs(slowest3 - tso_4))/2
  meas tran tso_5 trig v(scb) val=$&vhalf td=14.4n rise=1 targ v(so) val=$&vhalf td=14.4n fall=1 > /dev/null
  let slowest5 = (slowest4 + tso_5 + abs(slowest4 - tso_5))/2
  meas tran tso_6 trig v(scb) val=$&vhalf td=17.4n rise=1 targ v(so) val=$&vhalf td=17.4n rise=1 > /dev/null
  let slowest6 = (slowest5 + tso_6 + abs(slowest5 - tso_6))/2
  meas tran tso_7 trig v(scb) val=$&vhalf td=20.4n rise=1 targ v(so) val=$&vhalf td=20.4n fall=1 > /dev/null
  let slowest7 = (slowest6 + tso_7 + abs(slowest6 - tso_7))/2
  meas tran tso_8 trig v(scb) val=$&vhalf td=23.4n rise=1 targ v(so) val=$&vhalf td=23.4n rise=1 > /dev/null
  let slowest8 = (slowest7 + tso_8 + abs(slowest7 - tso_8))/2
  meas tran tso_9 trig v(scb) val=$&vhalf td=26.4n rise=1 targ v(so) val=$&vhalf td=26.4n fall=1 > /dev/null
  let slowest9 = (slowest8 + tso_9 + abs(slowest8 - tso_9))/2
  meas tran tso_10 trig v(scb) val=$&vhalf td=29.4n rise=1 targ v(so) val=$&vhalf td=29.4n rise=1 > /dev/null
  let slowest10 = (slowest9 + tso_10 + abs(slowest9 - tso_10))/2
  meas tran tso_11 trig v(scb) val=$&vhalf td=32.4n rise=1 targ v(so) val=$&vhalf td=32.4n fall=1 > /dev/null
  let slowest11 = (slowest10 + tso_11 + abs(slowest10 - tso_11))/2
  meas tran tso_12 trig v(scb) val=$&vhalf td=35.4n rise=1 targ v(so) val=$&vhalf td=35.4n rise=1 > /dev/null
  let slowest12 = (slowest11 + tso_12 + abs(slowest11 - tso_12))/2
  meas tran tso_13 trig v(scb) val=$&vhalf td=38.4n rise=1 targ v(so) val=$&vhalf td=38.4n fall=1 > /dev/null
  let slowest13 = (slowest12 + tso_13 + abs(slowest12 - tso_13))/2
  meas tran tso_14 trig v(scb) val=$&vhalf td=41.4n rise=1 targ v(so) val=$&vhalf td=41.4n rise=1 > /dev/null
  let slowest14 = (slowest13 + tso_14 + abs(slowest13 - tso_14))/2
  meas tran tso_15 trig v(scb) val=$&vhalf td=44.4n rise=1 targ v(so) val=$&vhalf td=44.4n fall=1 > /dev/null
  let slowest15 = (slowest14 + tso_15 + abs(slowest14 - tso_15))/2
  meas tran tso_17 trig v(scb) val=$&vhalf td=50.4n rise=1 targ v(so) val=$&vhalf td=50.4n rise=1 > /dev/null
  let slowest16 = (slowest15 + tso_17 + abs(slowest15 - tso_17))/2
  meas tran tso_18 trig v(scb) val=$&vhalf td=53.4n rise=1 targ v(so) val=$&vhalf td=53.4n fall=1 > /dev/null
  let slowest17 = (slowest16 + tso_18 + abs(slowest16 - tso_18))/2
  meas tran tso_19 trig v(scb) val=$&vhalf td=56.4n rise=1 targ v(so) val=$&vhalf td=56.4n rise=1 > /dev/null
  let slowest18 = (slowest17 + tso_19 + abs(slowest17 - tso_19))/2
  meas tran tso_20 trig v(scb) val=$&vhalf td=59.4n rise=1 targ v(so) val=$&vhalf td=59.4n fall=1 > /dev/null
  let slowest19 = (slowest18 + tso_20 + abs(slowest18 - tso_20))/2
  meas tran tso_21 trig v(scb) val=$&vhalf td=62.4n rise=1 targ v(so) val=$&vhalf td=62.4n rise=1 > /dev/null
  let slowest20 = (slowest19 + tso_21 + abs(slowest19 - tso_21))/2
  meas tran tso_22 trig v(scb) val=$&vhalf td=65.4n rise=1 targ v(so) val=$&vhalf td=65.4n fall=1 > /dev/null
  let slowest21 = (slowest20 + tso_22 + abs(slowest20 - tso_22))/2
  meas tran tso_23 trig v(scb) val=$&vhalf td=68.4n rise=1 targ v(so) val=$&vhalf td=68.4n rise=1 > /dev/null
  let slowest22 = (slowest21 + tso_23 + abs(slowest21 - tso_23))/2
  meas tran tso_24 trig v(scb) val=$&vhalf td=71.4n rise=1 targ v(so) val=$&vhalf td=71.4n fall=1 > /dev/null
  let slowest23 = (slowest22 + tso_24 + abs(slowest22 - tso_24))/2
  meas tran tso_25 trig v(scb) val=$&vhalf td=74.4n rise=1 targ v(so) val=$&vhalf td=74.4n rise=1 > /dev/null
  let slowest24 = (slowest23 + tso_25 + abs(slowest23 - tso_25))/2
  meas tran tso_26 trig v(scb) val=$&vhalf td=77.4n rise=1 targ v(so) val=$&vhalf td=77.4n fall=1 > /dev/null
  let slowest25 = (slowest24 + tso_26 + abs(slowest24 - tso_26))/2
  meas tran tso_27 trig v(scb) val=$&vhalf td=80.4n rise=1 targ v(so) val=$&vhalf td=80.4n rise=1 > /dev/null
  let slowest26 = (slowest25 + tso_27 + abs(slowest25 - tso_27))/2
  meas tran tso_28 trig v(scb) val=$&vhalf td=83.4n rise=1 targ v(so) val=$&vhalf td=83.4n fall=1 > /dev/null
  let slowest27 = (slowest26 + tso_28 + abs(slowest26 - tso_28))/2
  meas tran tso_29 trig v(scb) val=$&vhalf td=86.4n rise=1 targ v(so) val=$&vhalf td=86.4n rise=1 > /dev/null
  let slowest28 = (slowest27 + tso_29 + abs(slowest27 - tso_29))/2
  meas tran tso_30 trig v(scb) val=$&vhalf td=89.4n rise=1 targ v(so) val=$&vhalf td=89.4n fall=1 > /dev/null
  let slowest29 = (slowest28 + tso_30 + abs(slowest28 - tso_30))/2
  meas tran tso_31 trig v(scb) val=$&vhalf td=92.4n rise=1 targ v(so) val=$&vhalf td=92.4n rise=1 > /dev/null
  let slowest30 = (slowest29 + tso_31 + abs(slowest29 - tso_31))/2
  meas tran tso_34 trig v(scb) val=$&vhalf td=101.4n rise=1 targ v(so) val=$&vhalf td=101.4n fall=1 > /dev/null
  let slowest31 = (slowest30 + tso_34 + abs(slowest30 - tso_34))/2
  meas tran tso_49 trig v(scb) val=$&vhalf td=146.4n rise=1 targ v(so) val=$&vhalf td=146.4n rise=1 > /dev/null
  let slowest32 = (slowest31 + tso_49 + abs(slowest31 - tso_49))/2
  let t_so_ns = slowest32*1e9
  print t_so_ns
else
  echo "no so delay, the bench counted wrong bits"
end
.endc
.end
