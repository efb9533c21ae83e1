access: read access from clk to data out

* defaults, overridden by the sign-off parameters
.param tcyc=5n tckh=1n twe=1n tlead=3n

* Written by benches/make_benches.py. Edit that script, not this file.
.include cells/rf_sim.spice

* supplies
vdd supply 0 {vdd}
vbench vbench 0 {vdd}
vtcyc ptcyc 0 {tcyc}
vtlead ptlead 0 {tlead}

* macro and its data-out loads
xrf clk we0 we1 ra00 ra01 ra02 ra03 ra10 ra11 ra12 ra13 ra20 ra21 ra22 ra23 wa00 wa01 wa02 wa03 wa10 wa11 wa12 wa13
+ wd0_0 wd0_1 wd0_2 wd0_3 wd0_4 wd0_5 wd0_6 wd0_7 wd0_8 wd0_9 wd0_10 wd0_11 wd0_12 wd0_13 wd0_14 wd0_15
+ wd1_0 wd1_1 wd1_2 wd1_3 wd1_4 wd1_5 wd1_6 wd1_7 wd1_8 wd1_9 wd1_10 wd1_11 wd1_12 wd1_13 wd1_14 wd1_15
+ dout0_0 dout0_1 dout0_2 dout0_3 dout0_4 dout0_5 dout0_6 dout0_7 dout0_8 dout0_9 dout0_10 dout0_11 dout0_12 dout0_13 dout0_14 dout0_15
+ dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7 dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15
+ dout2_0 dout2_1 dout2_2 dout2_3 dout2_4 dout2_5 dout2_6 dout2_7 dout2_8 dout2_9 dout2_10 dout2_11 dout2_12 dout2_13 dout2_14 dout2_15
+ sca scb si so sxi sxib
+ supply 0 rf_sim
cload0_0 dout0_0 0 20f
cload0_1 dout0_1 0 20f
cload0_2 dout0_2 0 20f
cload0_3 dout0_3 0 20f
cload0_4 dout0_4 0 20f
cload0_5 dout0_5 0 20f
cload0_6 dout0_6 0 20f
cload0_7 dout0_7 0 20f
cload0_8 dout0_8 0 20f
cload0_9 dout0_9 0 20f
cload0_10 dout0_10 0 20f
cload0_11 dout0_11 0 20f
cload0_12 dout0_12 0 20f
cload0_13 dout0_13 0 20f
cload0_14 dout0_14 0 20f
cload0_15 dout0_15 0 20f
cload1_0 dout1_0 0 20f
cload1_1 dout1_1 0 20f
cload1_2 dout1_2 0 20f
cload1_3 dout1_3 0 20f
cload1_4 dout1_4 0 20f
cload1_5 dout1_5 0 20f
cload1_6 dout1_6 0 20f
cload1_7 dout1_7 0 20f
cload1_8 dout1_8 0 20f
cload1_9 dout1_9 0 20f
cload1_10 dout1_10 0 20f
cload1_11 dout1_11 0 20f
cload1_12 dout1_12 0 20f
cload1_13 dout1_13 0 20f
cload1_14 dout1_14 0 20f
cload1_15 dout1_15 0 20f
cload2_0 dout2_0 0 20f
cload2_1 dout2_1 0 20f
cload2_2 dout2_2 0 20f
cload2_3 dout2_3 0 20f
cload2_4 dout2_4 0 20f
cload2_5 dout2_5 0 20f
cload2_6 dout2_6 0 20f
cload2_7 dout2_7 0 20f
cload2_8 dout2_8 0 20f
cload2_9 dout2_9 0 20f
cload2_10 dout2_10 0 20f
cload2_11 dout2_11 0 20f
cload2_12 dout2_12 0 20f
cload2_13 dout2_13 0 20f
cload2_14 dout2_14 0 20f
cload2_15 dout2_15 0 20f
cload_so so 0 20f

* inputs through kit inverters
xdrv_clk src_clk 0 0 vbench vbench clk sky130_fd_sc_hd__inv_2
vsrc_clk src_clk 0 pwl(0 {vdd} {tlead+0*tcyc+0} {vdd} {tlead+0*tcyc+0+50p} 0 {tlead+0*tcyc+tckh} 0 {tlead+0*tcyc+tckh+50p} {vdd} {tlead+1*tcyc+0} {vdd} {tlead+1*tcyc+0+50p} 0 {tlead+1*tcyc+tckh} 0 {tlead+1*tcyc+tckh+50p} {vdd} {tlead+2*tcyc+0} {vdd} {tlead+2*tcyc+0+50p} 0 {tlead+2*tcyc+tckh} 0 {tlead+2*tcyc+tckh+50p} {vdd} {tlead+3*tcyc+0} {vdd} {tlead+3*tcyc+0+50p} 0 {tlead+3*tcyc+tckh} 0 {tlead+3*tcyc+tckh+50p} {vdd})
xdrv_we0 src_we0 0 0 vbench vbench we0 sky130_fd_sc_hd__inv_2
vsrc_we0 src_we0 0 pwl(0 {vdd} {tlead+0*tcyc+0} {vdd} {tlead+0*tcyc+0+50p} 0 {tlead+0*tcyc+twe+0} 0 {tlead+0*tcyc+twe+0+50p} {vdd})
xdrv_we1 src_we1 0 0 vbench vbench we1 sky130_fd_sc_hd__inv_2
vsrc_we1 src_we1 0 pwl(0 {vdd} {tlead+2*tcyc+0} {vdd} {tlead+2*tcyc+0+50p} 0 {tlead+2*tcyc+twe+0} 0 {tlead+2*tcyc+twe+0+50p} {vdd})
xdrv_ra00 src_ra00 0 0 vbench vbench ra00 sky130_fd_sc_hd__inv_1
vsrc_ra00 src_ra00 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra01 src_ra01 0 0 vbench vbench ra01 sky130_fd_sc_hd__inv_1
vsrc_ra01 src_ra01 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra02 src_ra02 0 0 vbench vbench ra02 sky130_fd_sc_hd__inv_1
vsrc_ra02 src_ra02 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra03 src_ra03 0 0 vbench vbench ra03 sky130_fd_sc_hd__inv_1
vsrc_ra03 src_ra03 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra10 src_ra10 0 0 vbench vbench ra10 sky130_fd_sc_hd__inv_1
vsrc_ra10 src_ra10 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra11 src_ra11 0 0 vbench vbench ra11 sky130_fd_sc_hd__inv_1
vsrc_ra11 src_ra11 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra12 src_ra12 0 0 vbench vbench ra12 sky130_fd_sc_hd__inv_1
vsrc_ra12 src_ra12 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra13 src_ra13 0 0 vbench vbench ra13 sky130_fd_sc_hd__inv_1
vsrc_ra13 src_ra13 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra20 src_ra20 0 0 vbench vbench ra20 sky130_fd_sc_hd__inv_1
vsrc_ra20 src_ra20 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra21 src_ra21 0 0 vbench vbench ra21 sky130_fd_sc_hd__inv_1
vsrc_ra21 src_ra21 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra22 src_ra22 0 0 vbench vbench ra22 sky130_fd_sc_hd__inv_1
vsrc_ra22 src_ra22 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra23 src_ra23 0 0 vbench vbench ra23 sky130_fd_sc_hd__inv_1
vsrc_ra23 src_ra23 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+1*tcyc+0.3n+0} 0 {tlead+1*tcyc+0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa00 src_wa00 0 0 vbench vbench wa00 sky130_fd_sc_hd__inv_1
vsrc_wa00 src_wa00 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wa01 src_wa01 0 0 vbench vbench wa01 sky130_fd_sc_hd__inv_1
vsrc_wa01 src_wa01 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wa02 src_wa02 0 0 vbench vbench wa02 sky130_fd_sc_hd__inv_1
vsrc_wa02 src_wa02 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wa03 src_wa03 0 0 vbench vbench wa03 sky130_fd_sc_hd__inv_1
vsrc_wa03 src_wa03 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_0 src_wd0_0 0 0 vbench vbench wd0_0 sky130_fd_sc_hd__inv_1
vsrc_wd0_0 src_wd0_0 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_1 src_wd0_1 0 0 vbench vbench wd0_1 sky130_fd_sc_hd__inv_1
vsrc_wd0_1 src_wd0_1 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_2 src_wd0_2 0 0 vbench vbench wd0_2 sky130_fd_sc_hd__inv_1
vsrc_wd0_2 src_wd0_2 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_3 src_wd0_3 0 0 vbench vbench wd0_3 sky130_fd_sc_hd__inv_1
vsrc_wd0_3 src_wd0_3 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_4 src_wd0_4 0 0 vbench vbench wd0_4 sky130_fd_sc_hd__inv_1
vsrc_wd0_4 src_wd0_4 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_5 src_wd0_5 0 0 vbench vbench wd0_5 sky130_fd_sc_hd__inv_1
vsrc_wd0_5 src_wd0_5 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_6 src_wd0_6 0 0 vbench vbench wd0_6 sky130_fd_sc_hd__inv_1
vsrc_wd0_6 src_wd0_6 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_7 src_wd0_7 0 0 vbench vbench wd0_7 sky130_fd_sc_hd__inv_1
vsrc_wd0_7 src_wd0_7 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_8 src_wd0_8 0 0 vbench vbench wd0_8 sky130_fd_sc_hd__inv_1
vsrc_wd0_8 src_wd0_8 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_9 src_wd0_9 0 0 vbench vbench wd0_9 sky130_fd_sc_hd__inv_1
vsrc_wd0_9 src_wd0_9 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_10 src_wd0_10 0 0 vbench vbench wd0_10 sky130_fd_sc_hd__inv_1
vsrc_wd0_10 src_wd0_10 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_11 src_wd0_11 0 0 vbench vbench wd0_11 sky130_fd_sc_hd__inv_1
vsrc_wd0_11 src_wd0_11 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_12 src_wd0_12 0 0 vbench vbench wd0_12 sky130_fd_sc_hd__inv_1
vsrc_wd0_12 src_wd0_12 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_13 src_wd0_13 0 0 vbench vbench wd0_13 sky130_fd_sc_hd__inv_1
vsrc_wd0_13 src_wd0_13 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_14 src_wd0_14 0 0 vbench vbench wd0_14 sky130_fd_sc_hd__inv_1
vsrc_wd0_14 src_wd0_14 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_15 src_wd0_15 0 0 vbench vbench wd0_15 sky130_fd_sc_hd__inv_1
vsrc_wd0_15 src_wd0_15 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0)
xdrv_wa10 src_wa10 0 0 vbench vbench wa10 sky130_fd_sc_hd__inv_1
vsrc_wa10 src_wa10 0 pwl(0 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa11 src_wa11 0 0 vbench vbench wa11 sky130_fd_sc_hd__inv_1
vsrc_wa11 src_wa11 0 pwl(0 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa12 src_wa12 0 0 vbench vbench wa12 sky130_fd_sc_hd__inv_1
vsrc_wa12 src_wa12 0 pwl(0 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa13 src_wa13 0 0 vbench vbench wa13 sky130_fd_sc_hd__inv_1
vsrc_wa13 src_wa13 0 pwl(0 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_0 src_wd1_0 0 0 vbench vbench wd1_0 sky130_fd_sc_hd__inv_1
vsrc_wd1_0 src_wd1_0 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_1 src_wd1_1 0 0 vbench vbench wd1_1 sky130_fd_sc_hd__inv_1
vsrc_wd1_1 src_wd1_1 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_2 src_wd1_2 0 0 vbench vbench wd1_2 sky130_fd_sc_hd__inv_1
vsrc_wd1_2 src_wd1_2 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_3 src_wd1_3 0 0 vbench vbench wd1_3 sky130_fd_sc_hd__inv_1
vsrc_wd1_3 src_wd1_3 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_4 src_wd1_4 0 0 vbench vbench wd1_4 sky130_fd_sc_hd__inv_1
vsrc_wd1_4 src_wd1_4 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_5 src_wd1_5 0 0 vbench vbench wd1_5 sky130_fd_sc_hd__inv_1
vsrc_wd1_5 src_wd1_5 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_6 src_wd1_6 0 0 vbench vbench wd1_6 sky130_fd_sc_hd__inv_1
vsrc_wd1_6 src_wd1_6 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_7 src_wd1_7 0 0 vbench vbench wd1_7 sky130_fd_sc_hd__inv_1
vsrc_wd1_7 src_wd1_7 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_8 src_wd1_8 0 0 vbench vbench wd1_8 sky130_fd_sc_hd__inv_1
vsrc_wd1_8 src_wd1_8 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_9 src_wd1_9 0 0 vbench vbench wd1_9 sky130_fd_sc_hd__inv_1
vsrc_wd1_9 src_wd1_9 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_10 src_wd1_10 0 0 vbench vbench wd1_10 sky130_fd_sc_hd__inv_1
vsrc_wd1_10 src_wd1_10 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_11 src_wd1_11 0 0 vbench vbench wd1_11 sky130_fd_sc_hd__inv_1
vsrc_wd1_11 src_wd1_11 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_12 src_wd1_12 0 0 vbench vbench wd1_12 sky130_fd_sc_hd__inv_1
vsrc_wd1_12 src_wd1_12 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_13 src_wd1_13 0 0 vbench vbench wd1_13 sky130_fd_sc_hd__inv_1
vsrc_wd1_13 src_wd1_13 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_14 src_wd1_14 0 0 vbench vbench wd1_14 sky130_fd_sc_hd__inv_1
vsrc_wd1_14 src_wd1_14 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_wd1_15 src_wd1_15 0 0 vbench vbench wd1_15 sky130_fd_sc_hd__inv_1
vsrc_wd1_15 src_wd1_15 0 pwl(0 {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0)
xdrv_sca src_sca 0 0 vbench vbench sca sky130_fd_sc_hd__inv_1
vsrc_sca src_sca 0 pwl(0 {vdd})
xdrv_scb src_scb 0 0 vbench vbench scb sky130_fd_sc_hd__inv_1
vsrc_scb src_scb 0 pwl(0 {vdd})
xdrv_si src_si 0 0 vbench vbench si sky130_fd_sc_hd__inv_1
vsrc_si src_si 0 pwl(0 {vdd})
xdrv_sxi src_sxi 0 0 vbench vbench sxi sky130_fd_sc_hd__inv_1
vsrc_sxi src_sxi 0 pwl(0 {vdd})
xdrv_sxib src_sxib 0 0 vbench vbench sxib sky130_fd_sc_hd__inv_1
vsrc_sxib src_sxib 0 pwl(0 0)

* presets
vpreset preset 0 pwl(0 1 10p 1 20p 0)
.model rf_preset sw vt=0.5 vh=0 ron=1k roff=1e12
* idle window latches
spreset0 xrf.xrpgen0.winq 0 preset 0 rf_preset
spreset1 xrf.xrpgen1.winq 0 preset 0 rf_preset
spreset2 xrf.xrpgen2.winq 0 preset 0 rf_preset
spreset3 xrf.xwctl.xpg0.winq 0 preset 0 rf_preset
spreset4 xrf.xwctl.xpg1.winq 0 preset 0 rf_preset
* idle chopper latches
spreset5 xrf.xcol0.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset6 xrf.xcol0.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset7 xrf.xcol0.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset8 xrf.xcol1.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset9 xrf.xcol1.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset10 xrf.xcol1.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset11 xrf.xcol2.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset12 xrf.xcol2.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset13 xrf.xcol2.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset14 xrf.xcol3.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset15 xrf.xcol3.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset16 xrf.xcol3.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset17 xrf.xcol4.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset18 xrf.xcol4.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset19 xrf.xcol4.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset20 xrf.xcol5.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset21 xrf.xcol5.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset22 xrf.xcol5.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset23 xrf.xcol6.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset24 xrf.xcol6.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset25 xrf.xcol6.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset26 xrf.xcol7.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset27 xrf.xcol7.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset28 xrf.xcol7.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset29 xrf.xcol8.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset30 xrf.xcol8.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset31 xrf.xcol8.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset32 xrf.xcol9.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset33 xrf.xcol9.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset34 xrf.xcol9.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset35 xrf.xcol10.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset36 xrf.xcol10.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset37 xrf.xcol10.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset38 xrf.xcol11.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset39 xrf.xcol11.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset40 xrf.xcol11.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset41 xrf.xcol12.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset42 xrf.xcol12.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset43 xrf.xcol12.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset44 xrf.xcol13.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset45 xrf.xcol13.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset46 xrf.xcol13.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset47 xrf.xcol14.xread0.xstrip.xsense_p 0 preset 0 rf_preset
spreset48 xrf.xcol14.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset49 xrf.xcol14.xread2.xstrip.xsense_p 0 preset 0 rf_preset
spreset50 xrf.xcol15.xcore.xsense0_p 0 preset 0 rf_preset
spreset51 xrf.xcol15.xread1.xstrip.xsense_p 0 preset 0 rf_preset
spreset52 xrf.xcol15.xread2.xstrip.xsense_p 0 preset 0 rf_preset
* scan latches
spreset53 xrf.so0_0 0 preset 0 rf_preset
spreset54 xrf.so0_1 0 preset 0 rf_preset
spreset55 xrf.so0_2 0 preset 0 rf_preset
spreset56 xrf.so0_3 0 preset 0 rf_preset
spreset57 xrf.so0_4 0 preset 0 rf_preset
spreset58 xrf.so0_5 0 preset 0 rf_preset
spreset59 xrf.so0_6 0 preset 0 rf_preset
spreset60 xrf.so0_7 0 preset 0 rf_preset
spreset61 xrf.so0_8 0 preset 0 rf_preset
spreset62 xrf.so0_9 0 preset 0 rf_preset
spreset63 xrf.so0_10 0 preset 0 rf_preset
spreset64 xrf.so0_11 0 preset 0 rf_preset
spreset65 xrf.so0_12 0 preset 0 rf_preset
spreset66 xrf.so0_13 0 preset 0 rf_preset
spreset67 xrf.so0_14 0 preset 0 rf_preset
spreset68 xrf.so0_15 0 preset 0 rf_preset
spreset69 xrf.sol_1 0 preset 0 rf_preset
spreset70 xrf.sol_2 0 preset 0 rf_preset
spreset71 xrf.sol_3 0 preset 0 rf_preset
spreset72 xrf.sol_4 0 preset 0 rf_preset
spreset73 xrf.sol_5 0 preset 0 rf_preset
spreset74 xrf.sol_6 0 preset 0 rf_preset
spreset75 xrf.sol_7 0 preset 0 rf_preset
spreset76 xrf.sol_8 0 preset 0 rf_preset
spreset77 xrf.sol_9 0 preset 0 rf_preset
spreset78 xrf.sol_10 0 preset 0 rf_preset
spreset79 xrf.sol_11 0 preset 0 rf_preset
spreset80 xrf.sol_12 0 preset 0 rf_preset
spreset81 xrf.sol_13 0 preset 0 rf_preset
spreset82 xrf.sol_14 0 preset 0 rf_preset
spreset83 xrf.so15_0 0 preset 0 rf_preset
spreset84 xrf.so15_1 0 preset 0 rf_preset
spreset85 xrf.so15_2 0 preset 0 rf_preset
spreset86 xrf.so15_3 0 preset 0 rf_preset
spreset87 xrf.so15_4 0 preset 0 rf_preset
spreset88 xrf.so15_5 0 preset 0 rf_preset
spreset89 xrf.so15_6 0 preset 0 rf_preset
spreset90 xrf.so15_7 0 preset 0 rf_preset
spreset91 xrf.so15_8 0 preset 0 rf_preset
spreset92 xrf.so15_9 0 preset 0 rf_preset
spreset93 xrf.so15_10 0 preset 0 rf_preset
spreset94 xrf.so15_11 0 preset 0 rf_preset
spreset95 xrf.so15_12 0 preset 0 rf_preset
spreset96 xrf.so15_13 0 preset 0 rf_preset
spreset97 xrf.so15_14 0 preset 0 rf_preset
spreset98 xrf.so15_15 0 preset 0 rf_preset
* preloaded cells
spreset99 xrf.xcol0.xw0.q 0 preset 0 rf_preset
spreset100 xrf.xcol1.xw0.q 0 preset 0 rf_preset
spreset101 xrf.xcol2.xw0.q 0 preset 0 rf_preset
spreset102 xrf.xcol3.xw0.q 0 preset 0 rf_preset
spreset103 xrf.xcol4.xw0.q 0 preset 0 rf_preset
spreset104 xrf.xcol5.xw0.q 0 preset 0 rf_preset
spreset105 xrf.xcol6.xw0.q 0 preset 0 rf_preset
spreset106 xrf.xcol7.xw0.q 0 preset 0 rf_preset
spreset107 xrf.xcol8.xw0.q 0 preset 0 rf_preset
spreset108 xrf.xcol9.xw0.q 0 preset 0 rf_preset
spreset109 xrf.xcol10.xw0.q 0 preset 0 rf_preset
spreset110 xrf.xcol11.xw0.q 0 preset 0 rf_preset
spreset111 xrf.xcol12.xw0.q 0 preset 0 rf_preset
spreset112 xrf.xcol13.xw0.q 0 preset 0 rf_preset
spreset113 xrf.xcol14.xw0.q 0 preset 0 rf_preset
spreset114 xrf.xcol15.xw0.q 0 preset 0 rf_preset
spreset115 xrf.xcol0.xw15.q 0 preset 0 rf_preset
spreset116 xrf.xcol1.xw15.q 0 preset 0 rf_preset
spreset117 xrf.xcol2.xw15.q 0 preset 0 rf_preset
spreset118 xrf.xcol3.xw15.q 0 preset 0 rf_preset
spreset119 xrf.xcol4.xw15.q 0 preset 0 rf_preset
spreset120 xrf.xcol5.xw15.q 0 preset 0 rf_preset
spreset121 xrf.xcol6.xw15.q 0 preset 0 rf_preset
spreset122 xrf.xcol7.xw15.q 0 preset 0 rf_preset
spreset123 xrf.xcol8.xw15.q 0 preset 0 rf_preset
spreset124 xrf.xcol9.xw15.q 0 preset 0 rf_preset
spreset125 xrf.xcol10.xw15.q 0 preset 0 rf_preset
spreset126 xrf.xcol11.xw15.q 0 preset 0 rf_preset
spreset127 xrf.xcol12.xw15.q 0 preset 0 rf_preset
spreset128 xrf.xcol13.xw15.q 0 preset 0 rf_preset
spreset129 xrf.xcol14.xw15.q 0 preset 0 rf_preset
spreset130 xrf.xcol15.xcore.xw15_q 0 preset 0 rf_preset

.tran 20p {tlead+4*tcyc+0.5n} 0 100p

.control
set num_threads=1
save clk supply ptcyc ptlead dout0_0 dout0_1 dout0_2 dout0_3 dout0_4 dout0_5 dout0_6 dout0_7 dout0_8 dout0_9 dout0_10 dout0_11 dout0_12 dout0_13 dout0_14 dout0_15 dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7 dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15 dout2_0 dout2_1 dout2_2 dout2_3 dout2_4 dout2_5 dout2_6 dout2_7 dout2_8 dout2_9 dout2_10 dout2_11 dout2_12 dout2_13 dout2_14 dout2_15
run

* bench timing and levels
meas tran tc find v(ptcyc) at=1n
meas tran tl find v(ptlead) at=1n
let tend = tl + 4*tc
meas tran vsup find v(supply) at=$&tend
let vone = 0.8*vsup
let vzero = 0.2*vsup
let vhalf = 0.5*vsup
let errors = 0

* one measure per read bit
* cycle 0, read port 0, word 0
let ta = tl + 0*tc + 0.05n
let tb = tl + 1*tc - 0.05n
meas tran r0_0_0 max v(dout0_0) from=$&ta to=$&tb
let errors = errors + (r0_0_0 gt vzero)
meas tran r0_0_1 max v(dout0_1) from=$&ta to=$&tb
let errors = errors + (r0_0_1 gt vzero)
meas tran r0_0_2 max v(dout0_2) from=$&ta to=$&tb
let errors = errors + (r0_0_2 gt vzero)
meas tran r0_0_3 max v(dout0_3) from=$&ta to=$&tb
let errors = errors + (r0_0_3 gt vzero)
meas tran r0_0_4 max v(dout0_4) from=$&ta to=$&tb
let errors = errors + (r0_0_4 gt vzero)
meas tran r0_0_5 max v(dout0_5) from=$&ta to=$&tb
let errors = errors + (r0_0_5 gt vzero)
meas tran r0_0_6 max v(dout0_6) from=$&ta to=$&tb
let errors = errors + (r0_0_6 gt vzero)
meas tran r0_0_7 max v(dout0_7) from=$&ta to=$&tb
let errors = errors + (r0_0_7 gt vzero)
meas tran r0_0_8 max v(dout0_8) from=$&ta to=$&tb
let errors = errors + (r0_0_8 gt vzero)
meas tran r0_0_9 max v(dout0_9) from=$&ta to=$&tb
let errors = errors + (r0_0_9 gt vzero)
meas tran r0_0_10 max v(dout0_10) from=$&ta to=$&tb
let errors = errors + (r0_0_10 gt vzero)
meas tran r0_0_11 max v(dout0_11) from=$&ta to=$&tb
let errors = errors + (r0_0_11 gt vzero)
meas tran r0_0_12 max v(dout0_12) from=$&ta to=$&tb
let errors = errors + (r0_0_12 gt vzero)
meas tran r0_0_13 max v(dout0_13) from=$&ta to=$&tb
let errors = errors + (r0_0_13 gt vzero)
meas tran r0_0_14 max v(dout0_14) from=$&ta to=$&tb
let errors = errors + (r0_0_14 gt vzero)
meas tran r0_0_15 max v(dout0_15) from=$&ta to=$&tb
let errors = errors + (r0_0_15 gt vzero)
* cycle 0, read port 1, word 0
let ta = tl + 0*tc + 0.05n
let tb = tl + 1*tc - 0.05n
meas tran r0_1_0 max v(dout1_0) from=$&ta to=$&tb
let errors = errors + (r0_1_0 gt vzero)
meas tran r0_1_1 max v(dout1_1) from=$&ta to=$&tb
let errors = errors + (r0_1_1 gt vzero)
meas tran r0_1_2 max v(dout1_2) from=$&ta to=$&tb
let errors = errors + (r0_1_2 gt vzero)
meas tran r0_1_3 max v(dout1_3) from=$&ta to=$&tb
let errors = errors + (r0_1_3 gt vzero)
meas tran r0_1_4 max v(dout1_4) from=$&ta to=$&tb
let errors = errors + (r0_1_4 gt vzero)
meas tran r0_1_5 max v(dout1_5) from=$&ta to=$&tb
let errors = errors + (r0_1_5 gt vzero)
meas tran r0_1_6 max v(dout1_6) from=$&ta to=$&tb
let errors = errors + (r0_1_6 gt vzero)
meas tran r0_1_7 max v(dout1_7) from=$&ta to=$&tb
let errors = errors + (r0_1_7 gt vzero)
meas tran r0_1_8 max v(dout1_8) from=$&ta to=$&tb
let errors = errors + (r0_1_8 gt vzero)
meas tran r0_1_9 max v(dout1_9) from=$&ta to=$&tb
let errors = errors + (r0_1_9 gt vzero)
meas tran r0_1_10 max v(dout1_10) from=$&ta to=$&tb
let errors = errors + (r0_1_10 gt vzero)
meas tran r0_1_11 max v(dout1_11) from=$&ta to=$&tb
let errors = errors + (r0_1_11 gt vzero)
meas tran r0_1_12 max v(dout1_12) from=$&ta to=$&tb
let errors = errors + (r0_1_12 gt vzero)
meas tran r0_1_13 max v(dout1_13) from=$&ta to=$&tb
let errors = errors + (r0_1_13 gt vzero)
meas tran r0_1_14 max v(dout1_14) from=$&ta to=$&tb
let errors = errors + (r0_1_14 gt vzero)
meas tran r0_1_15 max v(dout1_15) from=$&ta to=$&tb
let errors = errors + (r0_1_15 gt vzero)
* cycle 0, read port 2, word 0
let ta = tl + 0*tc + 0.05n
let tb = tl + 1*tc - 0.05n
meas tran r0_2_0 max v(dout2_0) from=$&ta to=$&tb
let errors = errors + (r0_2_0 gt vzero)
meas tran r0_2_1 max v(dout2_1) from=$&ta to=$&tb
let errors = errors + (r0_2_1 gt vzero)
meas tran r0_2_2 max v(dout2_2) from=$&ta to=$&tb
let errors = errors + (r0_2_2 gt vzero)
meas tran r0_2_3 max v(dout2_3) from=$&ta to=$&tb
let errors = errors + (r0_2_3 gt vzero)
meas tran r0_2_4 max v(dout2_4) from=$&ta to=$&tb
let errors = errors + (r0_2_4 gt vzero)
meas tran r0_2_5 max v(dout2_5) from=$&ta to=$&tb
let errors = errors + (r0_2_5 gt vzero)
meas tran r0_2_6 max v(dout2_6) from=$&ta to=$&tb
let errors = errors + (r0_2_6 gt vzero)
meas tran r0_2_7 max v(dout2_7) from=$&ta to=$&tb
let errors = errors + (r0_2_7 gt vzero)
meas tran r0_2_8 max v(dout2_8) from=$&ta to=$&tb
let errors = errors + (r0_2_8 gt vzero)
meas tran r0_2_9 max v(dout2_9) from=$&ta to=$&tb
let errors = errors + (r0_2_9 gt vzero)
meas tran r0_2_10 max v(dout2_10) from=$&ta to=$&tb
let errors = errors + (r0_2_10 gt vzero)
meas tran r0_2_11 max v(dout2_11) from=$&ta to=$&tb
let errors = errors + (r0_2_11 gt vzero)
meas tran r0_2_12 max v(dout2_12) from=$&ta to=$&tb
let errors = errors + (r0_2_12 gt vzero)
meas tran r0_2_13 max v(dout2_13) from=$&ta to=$&tb
let errors = errors + (r0_2_13 gt vzero)
meas tran r0_2_14 max v(dout2_14) from=$&ta to=$&tb
let errors = errors + (r0_2_14 gt vzero)
meas tran r0_2_15 max v(dout2_15) from=$&ta to=$&tb
let errors = errors + (r0_2_15 gt vzero)
* cycle 1, read port 0, word 15
let ta = tl + 1*tc + 0.05n
let tb = tl + 2*tc - 0.05n
meas tran r1_0_0 max v(dout0_0) from=$&ta to=$&tb
let errors = errors + (r1_0_0 lt vone)
meas tran r1_0_1 max v(dout0_1) from=$&ta to=$&tb
let errors = errors + (r1_0_1 lt vone)
meas tran r1_0_2 max v(dout0_2) from=$&ta to=$&tb
let errors = errors + (r1_0_2 lt vone)
meas tran r1_0_3 max v(dout0_3) from=$&ta to=$&tb
let errors = errors + (r1_0_3 lt vone)
meas tran r1_0_4 max v(dout0_4) from=$&ta to=$&tb
let errors = errors + (r1_0_4 lt vone)
meas tran r1_0_5 max v(dout0_5) from=$&ta to=$&tb
let errors = errors + (r1_0_5 lt vone)
meas tran r1_0_6 max v(dout0_6) from=$&ta to=$&tb
let errors = errors + (r1_0_6 lt vone)
meas tran r1_0_7 max v(dout0_7) from=$&ta to=$&tb
let errors = errors + (r1_0_7 lt vone)
meas tran r1_0_8 max v(dout0_8) from=$&ta to=$&tb
let errors = errors + (r1_0_8 lt vone)
meas tran r1_0_9 max v(dout0_9) from=$&ta to=$&tb
let errors = errors + (r1_0_9 lt vone)
meas tran r1_0_10 max v(dout0_10) from=$&ta to=$&tb
let errors = errors + (r1_0_10 lt vone)
meas tran r1_0_11 max v(dout0_11) from=$&ta to=$&tb
let errors = errors + (r1_0_11 lt vone)
meas tran r1_0_12 max v(dout0_12) from=$&ta to=$&tb
let errors = errors + (r1_0_12 lt vone)
meas tran r1_0_13 max v(dout0_13) from=$&ta to=$&tb
let errors = errors + (r1_0_13 lt vone)
meas tran r1_0_14 max v(dout0_14) from=$&ta to=$&tb
let errors = errors + (r1_0_14 lt vone)
meas tran r1_0_15 max v(dout0_15) from=$&ta to=$&tb
let errors = errors + (r1_0_15 lt vone)
* cycle 1, read port 1, word 15
let ta = tl + 1*tc + 0.05n
let tb = tl + 2*tc - 0.05n
meas tran r1_1_0 max v(dout1_0) from=$&ta to=$&tb
let errors = errors + (r1_1_0 lt vone)
meas tran r1_1_1 max v(dout1_1) from=$&ta to=$&tb
let errors = errors + (r1_1_1 lt vone)
meas tran r1_1_2 max v(dout1_2) from=$&ta to=$&tb
let errors = errors + (r1_1_2 lt vone)
meas tran r1_1_3 max v(dout1_3) from=$&ta to=$&tb
let errors = errors + (r1_1_3 lt vone)
meas tran r1_1_4 max v(dout1_4) from=$&ta to=$&tb
let errors = errors + (r1_1_4 lt vone)
meas tran r1_1_5 max v(dout1_5) from=$&ta to=$&tb
let errors = errors + (r1_1_5 lt vone)
meas tran r1_1_6 max v(dout1_6) from=$&ta to=$&tb
let errors = errors + (r1_1_6 lt vone)
meas tran r1_1_7 max v(dout1_7) from=$&ta to=$&tb
let errors = errors + (r1_1_7 lt vone)
meas tran r1_1_8 max v(dout1_8) from=$&ta to=$&tb
let errors = errors + (r1_1_8 lt vone)
meas tran r1_1_9 max v(dout1_9) from=$&ta to=$&tb
let errors = errors + (r1_1_9 lt vone)
meas tran r1_1_10 max v(dout1_10) from=$&ta to=$&tb
let errors = errors + (r1_1_10 lt vone)
meas tran r1_1_11 max v(dout1_11) from=$&ta to=$&tb
let errors = errors + (r1_1_11 lt vone)
meas tran r1_1_12 max v(dout1_12) from=$&ta to=$&tb
let errors = errors + (r1_1_12 lt vone)
meas tran r1_1_13 max v(dout1_13) from=$&ta to=$&tb
let errors = errors + (r1_1_13 lt vone)
meas tran r1_1_14 max v(dout1_14) from=$&ta to=$&tb
let errors = errors + (r1_1_14 lt vone)
meas tran r1_1_15 max v(dout1_15) from=$&ta to=$&tb
let errors = errors + (r1_1_15 lt vone)
* cycle 1, read port 2, word 15
let ta = tl + 1*tc + 0.05n
let tb = tl + 2*tc - 0.05n
meas tran r1_2_0 max v(dout2_0) from=$&ta to=$&tb
let errors = errors + (r1_2_0 lt vone)
meas tran r1_2_1 max v(dout2_1) from=$&ta to=$&tb
let errors = errors + (r1_2_1 lt vone)
meas tran r1_2_2 max v(dout2_2) from=$&ta to=$&tb
let errors = errors + (r1_2_2 lt vone)
meas tran r1_2_3 max v(dout2_3) from=$&ta to=$&tb
let errors = errors + (r1_2_3 lt vone)
meas tran r1_2_4 max v(dout2_4) from=$&ta to=$&tb
let errors = errors + (r1_2_4 lt vone)
meas tran r1_2_5 max v(dout2_5) from=$&ta to=$&tb
let errors = errors + (r1_2_5 lt vone)
meas tran r1_2_6 max v(dout2_6) from=$&ta to=$&tb
let errors = errors + (r1_2_6 lt vone)
meas tran r1_2_7 max v(dout2_7) from=$&ta to=$&tb
let errors = errors + (r1_2_7 lt vone)
meas tran r1_2_8 max v(dout2_8) from=$&ta to=$&tb
let errors = errors + (r1_2_8 lt vone)
meas tran r1_2_9 max v(dout2_9) from=$&ta to=$&tb
let errors = errors + (r1_2_9 lt vone)
meas tran r1_2_10 max v(dout2_10) from=$&ta to=$&tb
let errors = errors + (r1_2_10 lt vone)
meas tran r1_2_11 max v(dout2_11) from=$&ta to=$&tb
let errors = errors + (r1_2_11 lt vone)
meas tran r1_2_12 max v(dout2_12) from=$&ta to=$&tb
let errors = errors + (r1_2_12 lt vone)
meas tran r1_2_13 max v(dout2_13) from=$&ta to=$&tb
let errors = errors + (r1_2_13 lt vone)
meas tran r1_2_14 max v(dout2_14) from=$&ta to=$&tb
let errors = errors + (r1_2_14 lt vone)
meas tran r1_2_15 max v(dout2_15) from=$&ta to=$&tb
let errors = errors + (r1_2_15 lt vone)
* cycle 2, read port 0, word 15
let ta = tl + 2*tc + 0.05n
let tb = tl + 3*tc - 0.05n
meas tran r2_0_0 max v(dout0_0) from=$&ta to=$&tb
let errors = errors + (r2_0_0 lt vone)
meas tran r2_0_1 max v(dout0_1) from=$&ta to=$&tb
let errors = errors + (r2_0_1 lt vone)
meas tran r2_0_2 max v(dout0_2) from=$&ta to=$&tb
let errors = errors + (r2_0_2 lt vone)
meas tran r2_0_3 max v(dout0_3) from=$&ta to=$&tb
let errors = errors + (r2_0_3 lt vone)
meas tran r2_0_4 max v(dout0_4) from=$&ta to=$&tb
let errors = errors + (r2_0_4 lt vone)
meas tran r2_0_5 max v(dout0_5) from=$&ta to=$&tb
let errors = errors + (r2_0_5 lt vone)
meas tran r2_0_6 max v(dout0_6) from=$&ta to=$&tb
let errors = errors + (r2_0_6 lt vone)
meas tran r2_0_7 max v(dout0_7) from=$&ta to=$&tb
let errors = errors + (r2_0_7 lt vone)
meas tran r2_0_8 max v(dout0_8) from=$&ta to=$&tb
let errors = errors + (r2_0_8 lt vone)
meas tran r2_0_9 max v(dout0_9) from=$&ta to=$&tb
let errors = errors + (r2_0_9 lt vone)
meas tran r2_0_10 max v(dout0_10) from=$&ta to=$&tb
let errors = errors + (r2_0_10 lt vone)
meas tran r2_0_11 max v(dout0_11) from=$&ta to=$&tb
let errors = errors + (r2_0_11 lt vone)
meas tran r2_0_12 max v(dout0_12) from=$&ta to=$&tb
let errors = errors + (r2_0_12 lt vone)
meas tran r2_0_13 max v(dout0_13) from=$&ta to=$&tb
let errors = errors + (r2_0_13 lt vone)
meas tran r2_0_14 max v(dout0_14) from=$&ta to=$&tb
let errors = errors + (r2_0_14 lt vone)
meas tran r2_0_15 max v(dout0_15) from=$&ta to=$&tb
let errors = errors + (r2_0_15 lt vone)
* cycle 2, read port 1, word 15
let ta = tl + 2*tc + 0.05n
let tb = tl + 3*tc - 0.05n
meas tran r2_1_0 max v(dout1_0) from=$&ta to=$&tb
let errors = errors + (r2_1_0 lt vone)
meas tran r2_1_1 max v(dout1_1) from=$&ta to=$&tb
let errors = errors + (r2_1_1 lt vone)
meas tran r2_1_2 max v(dout1_2) from=$&ta to=$&tb
let errors = errors + (r2_1_2 lt vone)
meas tran r2_1_3 max v(dout1_3) from=$&ta to=$&tb
let errors = errors + (r2_1_3 lt vone)
meas tran r2_1_4 max v(dout1_4) from=$&ta to=$&tb
let errors = errors + (r2_1_4 lt vone)
meas tran r2_1_5 max v(dout1_5) from=$&ta to=$&tb
let errors = errors + (r2_1_5 lt vone)
meas tran r2_1_6 max v(dout1_6) from=$&ta to=$&tb
let errors = errors + (r2_1_6 lt vone)
meas tran r2_1_7 max v(dout1_7) from=$&ta to=$&tb
let errors = errors + (r2_1_7 lt vone)
meas tran r2_1_8 max v(dout1_8) from=$&ta to=$&tb
let errors = errors + (r2_1_8 lt vone)
meas tran r2_1_9 max v(dout1_9) from=$&ta to=$&tb
let errors = errors + (r2_1_9 lt vone)
meas tran r2_1_10 max v(dout1_10) from=$&ta to=$&tb
let errors = errors + (r2_1_10 lt vone)
meas tran r2_1_11 max v(dout1_11) from=$&ta to=$&tb
let errors = errors + (r2_1_11 lt vone)
meas tran r2_1_12 max v(dout1_12) from=$&ta to=$&tb
let errors = errors + (r2_1_12 lt vone)
meas tran r2_1_13 max v(dout1_13) from=$&ta to=$&tb
let errors = errors + (r2_1_13 lt vone)
meas tran r2_1_14 max v(dout1_14) from=$&ta to=$&tb
let errors = errors + (r2_1_14 lt vone)
meas tran r2_1_15 max v(dout1_15) from=$&ta to=$&tb
let errors = errors + (r2_1_15 lt vone)
* cycle 2, read port 2, word 15
let ta = tl + 2*tc + 0.05n
let tb = tl + 3*tc - 0.05n
meas tran r2_2_0 max v(dout2_0) from=$&ta to=$&tb
let errors = errors + (r2_2_0 lt vone)
meas tran r2_2_1 max v(dout2_1) from=$&ta to=$&tb
let errors = errors + (r2_2_1 lt vone)
meas tran r2_2_2 max v(dout2_2) from=$&ta to=$&tb
let errors = errors + (r2_2_2 lt vone)
meas tran r2_2_3 max v(dout2_3) from=$&ta to=$&tb
let errors = errors + (r2_2_3 lt vone)
meas tran r2_2_4 max v(dout2_4) from=$&ta to=$&tb
let errors = errors + (r2_2_4 lt vone)
meas tran r2_2_5 max v(dout2_5) from=$&ta to=$&tb
let errors = errors + (r2_2_5 lt vone)
meas tran r2_2_6 max v(dout2_6) from=$&ta to=$&tb
let errors = errors + (r2_2_6 lt vone)
meas tran r2_2_7 max v(dout2_7) from=$&ta to=$&tb
let errors = errors + (r2_2_7 lt vone)
meas tran r2_2_8 max v(dout2_8) from=$&ta to=$&tb
let errors = errors + (r2_2_8 lt vone)
meas tran r2_2_9 max v(dout2_9) from=$&ta to=$&tb
let errors = errors + (r2_2_9 lt vone)
meas tran r2_2_10 max v(dout2_10) from=$&ta to=$&tb
let errors = errors + (r2_2_10 lt vone)
meas tran r2_2_11 max v(dout2_11) from=$&ta to=$&tb
let errors = errors + (r2_2_11 lt vone)
meas tran r2_2_12 max v(dout2_12) from=$&ta to=$&tb
let errors = errors + (r2_2_12 lt vone)
meas tran r2_2_13 max v(dout2_13) from=$&ta to=$&tb
let errors = errors + (r2_2_13 lt vone)
meas tran r2_2_14 max v(dout2_14) from=$&ta to=$&tb
let errors = errors + (r2_2_14 lt vone)
meas tran r2_2_15 max v(dout2_15) from=$&ta to=$&tb
let errors = errors + (r2_2_15 lt vone)
* cycle 3, read port 0, word 0
let ta = tl + 3*tc + 0.05n
let tb = tl + 4*tc - 0.05n
meas tran r3_0_0 max v(dout0_0) from=$&ta to=$&tb
let errors = errors + (r3_0_0 lt vone)
meas tran r3_0_1 max v(dout0_1) from=$&ta to=$&tb
let errors = errors + (r3_0_1 lt vone)
meas tran r3_0_2 max v(dout0_2) from=$&ta to=$&tb
let errors = errors + (r3_0_2 lt vone)
meas tran r3_0_3 max v(dout0_3) from=$&ta to=$&tb
let errors = errors + (r3_0_3 lt vone)
meas tran r3_0_4 max v(dout0_4) from=$&ta to=$&tb
let errors = errors + (r3_0_4 lt vone)
meas tran r3_0_5 max v(dout0_5) from=$&ta to=$&tb
let errors = errors + (r3_0_5 lt vone)
meas tran r3_0_6 max v(dout0_6) from=$&ta to=$&tb
let errors = errors + (r3_0_6 lt vone)
meas tran r3_0_7 max v(dout0_7) from=$&ta to=$&tb
let errors = errors + (r3_0_7 lt vone)
meas tran r3_0_8 max v(dout0_8) from=$&ta to=$&tb
let errors = errors + (r3_0_8 lt vone)
meas tran r3_0_9 max v(dout0_9) from=$&ta to=$&tb
let errors = errors + (r3_0_9 lt vone)
meas tran r3_0_10 max v(dout0_10) from=$&ta to=$&tb
let errors = errors + (r3_0_10 lt vone)
meas tran r3_0_11 max v(dout0_11) from=$&ta to=$&tb
let errors = errors + (r3_0_11 lt vone)
meas tran r3_0_12 max v(dout0_12) from=$&ta to=$&tb
let errors = errors + (r3_0_12 lt vone)
meas tran r3_0_13 max v(dout0_13) from=$&ta to=$&tb
let errors = errors + (r3_0_13 lt vone)
meas tran r3_0_14 max v(dout0_14) from=$&ta to=$&tb
let errors = errors + (r3_0_14 lt vone)
meas tran r3_0_15 max v(dout0_15) from=$&ta to=$&tb
let errors = errors + (r3_0_15 lt vone)
* cycle 3, read port 1, word 15
let ta = tl + 3*tc + 0.05n
let tb = tl + 4*tc - 0.05n
meas tran r3_1_0 max v(dout1_0) from=$&ta to=$&tb
let errors = errors + (r3_1_0 lt vone)
meas tran r3_1_1 max v(dout1_1) from=$&ta to=$&tb
let errors = errors + (r3_1_1 lt vone)
meas tran r3_1_2 max v(dout1_2) from=$&ta to=$&tb
let errors = errors + (r3_1_2 lt vone)
meas tran r3_1_3 max v(dout1_3) from=$&ta to=$&tb
let errors = errors + (r3_1_3 lt vone)
meas tran r3_1_4 max v(dout1_4) from=$&ta to=$&tb
let errors = errors + (r3_1_4 lt vone)
meas tran r3_1_5 max v(dout1_5) from=$&ta to=$&tb
let errors = errors + (r3_1_5 lt vone)
meas tran r3_1_6 max v(dout1_6) from=$&ta to=$&tb
let errors = errors + (r3_1_6 lt vone)
meas tran r3_1_7 max v(dout1_7) from=$&ta to=$&tb
let errors = errors + (r3_1_7 lt vone)
meas tran r3_1_8 max v(dout1_8) from=$&ta to=$&tb
let errors = errors + (r3_1_8 lt vone)
meas tran r3_1_9 max v(dout1_9) from=$&ta to=$&tb
let errors = errors + (r3_1_9 lt vone)
meas tran r3_1_10 max v(dout1_10) from=$&ta to=$&tb
let errors = errors + (r3_1_10 lt vone)
meas tran r3_1_11 max v(dout1_11) from=$&ta to=$&tb
let errors = errors + (r3_1_11 lt vone)
meas tran r3_1_12 max v(dout1_12) from=$&ta to=$&tb
let errors = errors + (r3_1_12 lt vone)
meas tran r3_1_13 max v(dout1_13) from=$&ta to=$&tb
let errors = errors + (r3_1_13 lt vone)
meas tran r3_1_14 max v(dout1_14) from=$&ta to=$&tb
let errors = errors + (r3_1_14 lt vone)
meas tran r3_1_15 max v(dout1_15) from=$&ta to=$&tb
let errors = errors + (r3_1_15 lt vone)
* cycle 3, read port 2, word 0
let ta = tl + 3*tc + 0.05n
let tb = tl + 4*tc - 0.05n
meas tran r3_2_0 max v(dout2_0) from=$&ta to=$&tb
let errors = errors + (r3_2_0 lt vone)
meas tran r3_2_1 max v(dout2_1) from=$&ta to=$&tb
let errors = errors + (r3_2_1 lt vone)
meas tran r3_2_2 max v(dout2_2) from=$&ta to=$&tb
let errors = errors + (r3_2_2 lt vone)
meas tran r3_2_3 max v(dout2_3) from=$&ta to=$&tb
let errors = errors + (r3_2_3 lt vone)
meas tran r3_2_4 max v(dout2_4) from=$&ta to=$&tb
let errors = errors + (r3_2_4 lt vone)
meas tran r3_2_5 max v(dout2_5) from=$&ta to=$&tb
let errors = errors + (r3_2_5 lt vone)
meas tran r3_2_6 max v(dout2_6) from=$&ta to=$&tb
let errors = errors + (r3_2_6 lt vone)
meas tran r3_2_7 max v(dout2_7) from=$&ta to=$&tb
let errors = errors + (r3_2_7 lt vone)
meas tran r3_2_8 max v(dout2_8) from=$&ta to=$&tb
let errors = errors + (r3_2_8 lt vone)
meas tran r3_2_9 max v(dout2_9) from=$&ta to=$&tb
let errors = errors + (r3_2_9 lt vone)
meas tran r3_2_10 max v(dout2_10) from=$&ta to=$&tb
let errors = errors + (r3_2_10 lt vone)
meas tran r3_2_11 max v(dout2_11) from=$&ta to=$&tb
let errors = errors + (r3_2_11 lt vone)
meas tran r3_2_12 max v(dout2_12) from=$&ta to=$&tb
let errors = errors + (r3_2_12 lt vone)
meas tran r3_2_13 max v(dout2_13) from=$&ta to=$&tb
let errors = errors + (r3_2_13 lt vone)
meas tran r3_2_14 max v(dout2_14) from=$&ta to=$&tb
let errors = errors + (r3_2_14 lt vone)
meas tran r3_2_15 max v(dout2_15) from=$&ta to=$&tb
let errors = errors + (r3_2_15 lt vone)

* clock edge to data out at 50%
let te = tl + 1*tc - 0.1n
meas tran ta1_0 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(dout0_15) val=$&vhalf rise=1 td=$&te
let t_access_ns = ta1_0*1e9
print t_access_ns
meas tran ta1_1 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(dout1_15) val=$&vhalf rise=1 td=$&te
let t_access_ns = ta1_1*1e9
print t_access_ns
meas tran ta1_2 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(dout2_15) val=$&vhalf rise=1 td=$&te
let t_access_ns = ta1_2*1e9
print t_access_ns
let te = tl + 2*tc - 0.1n
meas tran ta2_0 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(dout0_15) val=$&vhalf rise=1 td=$&te
let t_access_ns = ta2_0*1e9
print t_access_ns
meas tran ta2_1 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(dout1_15) val=$&vhalf rise=1 td=$&te
let t_access_ns = ta2_1*1e9
print t_access_ns
meas tran ta2_2 trig v(clk) val=$&vhalf rise=1 td=$&te targ v(dout2_15) val=$&vhalf rise=1 td=$&te
let t_access_ns = ta2_2*1e9
print t_access_ns

* port 2 as a share of the slower of ports 0 and 1
let slower = ta1_0 - (ta1_0 - ta1_1)*(ta1_1 gt ta1_0)
let access2_share_pct = 100*ta1_2/slower
print access2_share_pct
let slower = ta2_0 - (ta2_0 - ta2_1)*(ta2_1 gt ta2_0)
let access2_share_pct = 100*ta2_2/slower
print access2_share_pct
print errors
.endc
.end
