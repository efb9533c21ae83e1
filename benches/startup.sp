startup: supply ramp, idle levels, first write and read

* defaults, overridden by the sign-off parameters
.param tcyc=5n tckh=1n twe=1n tlead=1.02u

* Written by benches/make_benches.py. Edit that script, not this file.
.include cells/rf_sim.spice

* supplies
vdd supply 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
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
vsrc_clk src_clk 0 pwl(0 {vdd} {tlead+1*tcyc+0} {vdd} {tlead+1*tcyc+0+50p} 0 {tlead+1*tcyc+tckh} 0 {tlead+1*tcyc+tckh+50p} {vdd} {tlead+2*tcyc+0} {vdd} {tlead+2*tcyc+0+50p} 0 {tlead+2*tcyc+tckh} 0 {tlead+2*tcyc+tckh+50p} {vdd})
xdrv_we0 src_we0 0 0 vbench vbench we0 sky130_fd_sc_hd__inv_2
vsrc_we0 src_we0 0 pwl(0 {vdd} {tlead+0*tcyc+0} {vdd} {tlead+0*tcyc+0+50p} 0 {tlead+0*tcyc+twe+0} 0 {tlead+0*tcyc+twe+0+50p} {vdd} {tlead+3*tcyc+0} {vdd} {tlead+3*tcyc+0+50p} 0 {tlead+3*tcyc+twe+0} 0 {tlead+3*tcyc+twe+0+50p} {vdd})
xdrv_we1 src_we1 0 0 vbench vbench we1 sky130_fd_sc_hd__inv_2
vsrc_we1 src_we1 0 pwl(0 {vdd} {tlead+0*tcyc+0} {vdd} {tlead+0*tcyc+0+50p} 0 {tlead+0*tcyc+twe+0} 0 {tlead+0*tcyc+twe+0+50p} {vdd} {tlead+3*tcyc+0} {vdd} {tlead+3*tcyc+0+50p} 0 {tlead+3*tcyc+twe+0} 0 {tlead+3*tcyc+twe+0+50p} {vdd})
xdrv_ra00 src_ra00 0 0 vbench vbench ra00 sky130_fd_sc_hd__inv_1
vsrc_ra00 src_ra00 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra01 src_ra01 0 0 vbench vbench ra01 sky130_fd_sc_hd__inv_1
vsrc_ra01 src_ra01 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra02 src_ra02 0 0 vbench vbench ra02 sky130_fd_sc_hd__inv_1
vsrc_ra02 src_ra02 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra03 src_ra03 0 0 vbench vbench ra03 sky130_fd_sc_hd__inv_1
vsrc_ra03 src_ra03 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra10 src_ra10 0 0 vbench vbench ra10 sky130_fd_sc_hd__inv_1
vsrc_ra10 src_ra10 0 pwl(0 0 {tlead+1*tcyc+-0.3n+0} 0 {tlead+1*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra11 src_ra11 0 0 vbench vbench ra11 sky130_fd_sc_hd__inv_1
vsrc_ra11 src_ra11 0 pwl(0 0 {tlead+1*tcyc+-0.3n+0} 0 {tlead+1*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra12 src_ra12 0 0 vbench vbench ra12 sky130_fd_sc_hd__inv_1
vsrc_ra12 src_ra12 0 pwl(0 0 {tlead+1*tcyc+-0.3n+0} 0 {tlead+1*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra13 src_ra13 0 0 vbench vbench ra13 sky130_fd_sc_hd__inv_1
vsrc_ra13 src_ra13 0 pwl(0 0 {tlead+1*tcyc+-0.3n+0} 0 {tlead+1*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+-0.3n+0} {vdd} {tlead+2*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra20 src_ra20 0 0 vbench vbench ra20 sky130_fd_sc_hd__inv_1
vsrc_ra20 src_ra20 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra21 src_ra21 0 0 vbench vbench ra21 sky130_fd_sc_hd__inv_1
vsrc_ra21 src_ra21 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_ra22 src_ra22 0 0 vbench vbench ra22 sky130_fd_sc_hd__inv_1
vsrc_ra22 src_ra22 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_ra23 src_ra23 0 0 vbench vbench ra23 sky130_fd_sc_hd__inv_1
vsrc_ra23 src_ra23 0 pwl(0 {vdd} {tlead+1*tcyc+-0.3n+0} {vdd} {tlead+1*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+-0.3n+0} 0 {tlead+2*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa00 src_wa00 0 0 vbench vbench wa00 sky130_fd_sc_hd__inv_1
vsrc_wa00 src_wa00 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_wa01 src_wa01 0 0 vbench vbench wa01 sky130_fd_sc_hd__inv_1
vsrc_wa01 src_wa01 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_wa02 src_wa02 0 0 vbench vbench wa02 sky130_fd_sc_hd__inv_1
vsrc_wa02 src_wa02 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_wa03 src_wa03 0 0 vbench vbench wa03 sky130_fd_sc_hd__inv_1
vsrc_wa03 src_wa03 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+2*tcyc+0.3n+0} 0 {tlead+2*tcyc+0.3n+0+50p} {vdd} {tlead+3*tcyc+-0.3n+0} {vdd} {tlead+3*tcyc+-0.3n+0+50p} 0)
xdrv_wd0_0 src_wd0_0 0 0 vbench vbench wd0_0 sky130_fd_sc_hd__inv_1
vsrc_wd0_0 src_wd0_0 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_1 src_wd0_1 0 0 vbench vbench wd0_1 sky130_fd_sc_hd__inv_1
vsrc_wd0_1 src_wd0_1 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_2 src_wd0_2 0 0 vbench vbench wd0_2 sky130_fd_sc_hd__inv_1
vsrc_wd0_2 src_wd0_2 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_3 src_wd0_3 0 0 vbench vbench wd0_3 sky130_fd_sc_hd__inv_1
vsrc_wd0_3 src_wd0_3 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_4 src_wd0_4 0 0 vbench vbench wd0_4 sky130_fd_sc_hd__inv_1
vsrc_wd0_4 src_wd0_4 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_5 src_wd0_5 0 0 vbench vbench wd0_5 sky130_fd_sc_hd__inv_1
vsrc_wd0_5 src_wd0_5 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_6 src_wd0_6 0 0 vbench vbench wd0_6 sky130_fd_sc_hd__inv_1
vsrc_wd0_6 src_wd0_6 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_7 src_wd0_7 0 0 vbench vbench wd0_7 sky130_fd_sc_hd__inv_1
vsrc_wd0_7 src_wd0_7 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_8 src_wd0_8 0 0 vbench vbench wd0_8 sky130_fd_sc_hd__inv_1
vsrc_wd0_8 src_wd0_8 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_9 src_wd0_9 0 0 vbench vbench wd0_9 sky130_fd_sc_hd__inv_1
vsrc_wd0_9 src_wd0_9 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_10 src_wd0_10 0 0 vbench vbench wd0_10 sky130_fd_sc_hd__inv_1
vsrc_wd0_10 src_wd0_10 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_11 src_wd0_11 0 0 vbench vbench wd0_11 sky130_fd_sc_hd__inv_1
vsrc_wd0_11 src_wd0_11 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_12 src_wd0_12 0 0 vbench vbench wd0_12 sky130_fd_sc_hd__inv_1
vsrc_wd0_12 src_wd0_12 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_13 src_wd0_13 0 0 vbench vbench wd0_13 sky130_fd_sc_hd__inv_1
vsrc_wd0_13 src_wd0_13 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_14 src_wd0_14 0 0 vbench vbench wd0_14 sky130_fd_sc_hd__inv_1
vsrc_wd0_14 src_wd0_14 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd0_15 src_wd0_15 0 0 vbench vbench wd0_15 sky130_fd_sc_hd__inv_1
vsrc_wd0_15 src_wd0_15 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa10 src_wa10 0 0 vbench vbench wa10 sky130_fd_sc_hd__inv_1
vsrc_wa10 src_wa10 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa11 src_wa11 0 0 vbench vbench wa11 sky130_fd_sc_hd__inv_1
vsrc_wa11 src_wa11 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa12 src_wa12 0 0 vbench vbench wa12 sky130_fd_sc_hd__inv_1
vsrc_wa12 src_wa12 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wa13 src_wa13 0 0 vbench vbench wa13 sky130_fd_sc_hd__inv_1
vsrc_wa13 src_wa13 0 pwl(0 0 {tlead+0*tcyc+-0.3n+0} 0 {tlead+0*tcyc+-0.3n+0+50p} {vdd} {tlead+2*tcyc+0.3n+0} {vdd} {tlead+2*tcyc+0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_0 src_wd1_0 0 0 vbench vbench wd1_0 sky130_fd_sc_hd__inv_1
vsrc_wd1_0 src_wd1_0 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_1 src_wd1_1 0 0 vbench vbench wd1_1 sky130_fd_sc_hd__inv_1
vsrc_wd1_1 src_wd1_1 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_2 src_wd1_2 0 0 vbench vbench wd1_2 sky130_fd_sc_hd__inv_1
vsrc_wd1_2 src_wd1_2 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_3 src_wd1_3 0 0 vbench vbench wd1_3 sky130_fd_sc_hd__inv_1
vsrc_wd1_3 src_wd1_3 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_4 src_wd1_4 0 0 vbench vbench wd1_4 sky130_fd_sc_hd__inv_1
vsrc_wd1_4 src_wd1_4 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_5 src_wd1_5 0 0 vbench vbench wd1_5 sky130_fd_sc_hd__inv_1
vsrc_wd1_5 src_wd1_5 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_6 src_wd1_6 0 0 vbench vbench wd1_6 sky130_fd_sc_hd__inv_1
vsrc_wd1_6 src_wd1_6 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_7 src_wd1_7 0 0 vbench vbench wd1_7 sky130_fd_sc_hd__inv_1
vsrc_wd1_7 src_wd1_7 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_8 src_wd1_8 0 0 vbench vbench wd1_8 sky130_fd_sc_hd__inv_1
vsrc_wd1_8 src_wd1_8 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_9 src_wd1_9 0 0 vbench vbench wd1_9 sky130_fd_sc_hd__inv_1
vsrc_wd1_9 src_wd1_9 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_10 src_wd1_10 0 0 vbench vbench wd1_10 sky130_fd_sc_hd__inv_1
vsrc_wd1_10 src_wd1_10 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_11 src_wd1_11 0 0 vbench vbench wd1_11 sky130_fd_sc_hd__inv_1
vsrc_wd1_11 src_wd1_11 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_12 src_wd1_12 0 0 vbench vbench wd1_12 sky130_fd_sc_hd__inv_1
vsrc_wd1_12 src_wd1_12 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_13 src_wd1_13 0 0 vbench vbench wd1_13 sky130_fd_sc_hd__inv_1
vsrc_wd1_13 src_wd1_13 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_14 src_wd1_14 0 0 vbench vbench wd1_14 sky130_fd_sc_hd__inv_1
vsrc_wd1_14 src_wd1_14 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
xdrv_wd1_15 src_wd1_15 0 0 vbench vbench wd1_15 sky130_fd_sc_hd__inv_1
vsrc_wd1_15 src_wd1_15 0 pwl(0 {vdd} {tlead+0*tcyc+-0.3n+0} {vdd} {tlead+0*tcyc+-0.3n+0+50p} 0 {tlead+3*tcyc+-0.3n+0} 0 {tlead+3*tcyc+-0.3n+0+50p} {vdd})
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

.tran 20p {tlead+4*tcyc+0.5n} 0 1n

.control
set num_threads=1
save clk supply ptcyc ptlead dout0_0 dout0_1 dout0_2 dout0_3 dout0_4 dout0_5 dout0_6 dout0_7 dout0_8 dout0_9 dout0_10 dout0_11 dout0_12 dout0_13 dout0_14 dout0_15 dout1_0 dout1_1 dout1_2 dout1_3 dout1_4 dout1_5 dout1_6 dout1_7 dout1_8 dout1_9 dout1_10 dout1_11 dout1_12 dout1_13 dout1_14 dout1_15 dout2_0 dout2_1 dout2_2 dout2_3 dout2_4 dout2_5 dout2_6 dout2_7 dout2_8 dout2_9 dout2_10 dout2_11 dout2_12 dout2_13 dout2_14 dout2_15 xrf.xcol0.rbl0 xrf.rbl1_0 xrf.xcol0.rbl2 xrf.xcol1.rbl0 xrf.rbl1_1 xrf.xcol1.rbl2 xrf.xcol2.rbl0 xrf.rbl1_2 xrf.xcol2.rbl2 xrf.xcol3.rbl0 xrf.rbl1_3 xrf.xcol3.rbl2 xrf.xcol4.rbl0 xrf.rbl1_4 xrf.xcol4.rbl2 xrf.xcol5.rbl0 xrf.rbl1_5 xrf.xcol5.rbl2 xrf.xcol6.rbl0 xrf.rbl1_6 xrf.xcol6.rbl2 xrf.xcol7.rbl0 xrf.rbl1_7 xrf.xcol7.rbl2 xrf.xcol8.rbl0 xrf.rbl1_8 xrf.xcol8.rbl2 xrf.xcol9.rbl0 xrf.rbl1_9 xrf.xcol9.rbl2 xrf.xcol10.rbl0 xrf.rbl1_10 xrf.xcol10.rbl2 xrf.xcol11.rbl0 xrf.rbl1_11 xrf.xcol11.rbl2 xrf.xcol12.rbl0 xrf.rbl1_12 xrf.xcol12.rbl2 xrf.xcol13.rbl0 xrf.rbl1_13 xrf.xcol13.rbl2 xrf.xcol14.rbl0 xrf.rbl1_14 xrf.xcol14.rbl2 xrf.xcol15.rbl0 xrf.xcol15.rbl1 xrf.xcol15.rbl2 xrf.rwl0_0 xrf.rwl0_1 xrf.rwl0_2 xrf.rwl0_3 xrf.rwl0_4 xrf.rwl0_5 xrf.rwl0_6 xrf.rwl0_7 xrf.rwl0_8 xrf.rwl0_9 xrf.rwl0_10 xrf.rwl0_11 xrf.rwl0_12 xrf.rwl0_13 xrf.rwl0_14 xrf.rwl0_15 xrf.rwl1_0 xrf.rwl1_1 xrf.rwl1_2 xrf.rwl1_3 xrf.rwl1_4 xrf.rwl1_5 xrf.rwl1_6 xrf.rwl1_7 xrf.rwl1_8 xrf.rwl1_9 xrf.rwl1_10 xrf.rwl1_11 xrf.rwl1_12 xrf.rwl1_13 xrf.rwl1_14 xrf.rwl1_15 xrf.rwl2_0 xrf.rwl2_1 xrf.rwl2_2 xrf.rwl2_3 xrf.rwl2_4 xrf.rwl2_5 xrf.rwl2_6 xrf.rwl2_7 xrf.rwl2_8 xrf.rwl2_9 xrf.rwl2_10 xrf.rwl2_11 xrf.rwl2_12 xrf.rwl2_13 xrf.rwl2_14 xrf.rwl2_15 xrf.wwl0_0 xrf.wwl0_1 xrf.wwl0_2 xrf.wwl0_3 xrf.wwl0_4 xrf.wwl0_5 xrf.wwl0_6 xrf.wwl0_7 xrf.wwl0_8 xrf.wwl0_9 xrf.wwl0_10 xrf.wwl0_11 xrf.wwl0_12 xrf.wwl0_13 xrf.wwl0_14 xrf.wwl0_15 xrf.wwl1_0 xrf.wwl1_1 xrf.wwl1_2 xrf.wwl1_3 xrf.wwl1_4 xrf.wwl1_5 xrf.wwl1_6 xrf.wwl1_7 xrf.wwl1_8 xrf.wwl1_9 xrf.wwl1_10 xrf.wwl1_11 xrf.wwl1_12 xrf.wwl1_13 xrf.wwl1_14 xrf.wwl1_15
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
* cycle 1, read port 1, word 0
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
* cycle 2, read port 0, word 0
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
* cycle 2, read port 2, word 0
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

* every read bitline high before the first edge
let te = tl - 1n
let rbl_low = 0
meas tran idle0_0 find v(xrf.xcol0.rbl0) at=$&te
let rbl_low = rbl_low + (idle0_0 lt 0.9*vsup)
meas tran idle0_1 find v(xrf.rbl1_0) at=$&te
let rbl_low = rbl_low + (idle0_1 lt 0.9*vsup)
meas tran idle0_2 find v(xrf.xcol0.rbl2) at=$&te
let rbl_low = rbl_low + (idle0_2 lt 0.9*vsup)
meas tran idle1_0 find v(xrf.xcol1.rbl0) at=$&te
let rbl_low = rbl_low + (idle1_0 lt 0.9*vsup)
meas tran idle1_1 find v(xrf.rbl1_1) at=$&te
let rbl_low = rbl_low + (idle1_1 lt 0.9*vsup)
meas tran idle1_2 find v(xrf.xcol1.rbl2) at=$&te
let rbl_low = rbl_low + (idle1_2 lt 0.9*vsup)
meas tran idle2_0 find v(xrf.xcol2.rbl0) at=$&te
let rbl_low = rbl_low + (idle2_0 lt 0.9*vsup)
meas tran idle2_1 find v(xrf.rbl1_2) at=$&te
let rbl_low = rbl_low + (idle2_1 lt 0.9*vsup)
meas tran idle2_2 find v(xrf.xcol2.rbl2) at=$&te
let rbl_low = rbl_low + (idle2_2 lt 0.9*vsup)
meas tran idle3_0 find v(xrf.xcol3.rbl0) at=$&te
let rbl_low = rbl_low + (idle3_0 lt 0.9*vsup)
meas tran idle3_1 find v(xrf.rbl1_3) at=$&te
let rbl_low = rbl_low + (idle3_1 lt 0.9*vsup)
meas tran idle3_2 find v(xrf.xcol3.rbl2) at=$&te
let rbl_low = rbl_low + (idle3_2 lt 0.9*vsup)
meas tran idle4_0 find v(xrf.xcol4.rbl0) at=$&te
let rbl_low = rbl_low + (idle4_0 lt 0.9*vsup)
meas tran idle4_1 find v(xrf.rbl1_4) at=$&te
let rbl_low = rbl_low + (idle4_1 lt 0.9*vsup)
meas tran idle4_2 find v(xrf.xcol4.rbl2) at=$&te
let rbl_low = rbl_low + (idle4_2 lt 0.9*vsup)
meas tran idle5_0 find v(xrf.xcol5.rbl0) at=$&te
let rbl_low = rbl_low + (idle5_0 lt 0.9*vsup)
meas tran idle5_1 find v(xrf.rbl1_5) at=$&te
let rbl_low = rbl_low + (idle5_1 lt 0.9*vsup)
meas tran idle5_2 find v(xrf.xcol5.rbl2) at=$&te
let rbl_low = rbl_low + (idle5_2 lt 0.9*vsup)
meas tran idle6_0 find v(xrf.xcol6.rbl0) at=$&te
let rbl_low = rbl_low + (idle6_0 lt 0.9*vsup)
meas tran idle6_1 find v(xrf.rbl1_6) at=$&te
let rbl_low = rbl_low + (idle6_1 lt 0.9*vsup)
meas tran idle6_2 find v(xrf.xcol6.rbl2) at=$&te
let rbl_low = rbl_low + (idle6_2 lt 0.9*vsup)
meas tran idle7_0 find v(xrf.xcol7.rbl0) at=$&te
let rbl_low = rbl_low + (idle7_0 lt 0.9*vsup)
meas tran idle7_1 find v(xrf.rbl1_7) at=$&te
let rbl_low = rbl_low + (idle7_1 lt 0.9*vsup)
meas tran idle7_2 find v(xrf.xcol7.rbl2) at=$&te
let rbl_low = rbl_low + (idle7_2 lt 0.9*vsup)
meas tran idle8_0 find v(xrf.xcol8.rbl0) at=$&te
let rbl_low = rbl_low + (idle8_0 lt 0.9*vsup)
meas tran idle8_1 find v(xrf.rbl1_8) at=$&te
let rbl_low = rbl_low + (idle8_1 lt 0.9*vsup)
meas tran idle8_2 find v(xrf.xcol8.rbl2) at=$&te
let rbl_low = rbl_low + (idle8_2 lt 0.9*vsup)
meas tran idle9_0 find v(xrf.xcol9.rbl0) at=$&te
let rbl_low = rbl_low + (idle9_0 lt 0.9*vsup)
meas tran idle9_1 find v(xrf.rbl1_9) at=$&te
let rbl_low = rbl_low + (idle9_1 lt 0.9*vsup)
meas tran idle9_2 find v(xrf.xcol9.rbl2) at=$&te
let rbl_low = rbl_low + (idle9_2 lt 0.9*vsup)
meas tran idle10_0 find v(xrf.xcol10.rbl0) at=$&te
let rbl_low = rbl_low + (idle10_0 lt 0.9*vsup)
meas tran idle10_1 find v(xrf.rbl1_10) at=$&te
let rbl_low = rbl_low + (idle10_1 lt 0.9*vsup)
meas tran idle10_2 find v(xrf.xcol10.rbl2) at=$&te
let rbl_low = rbl_low + (idle10_2 lt 0.9*vsup)
meas tran idle11_0 find v(xrf.xcol11.rbl0) at=$&te
let rbl_low = rbl_low + (idle11_0 lt 0.9*vsup)
meas tran idle11_1 find v(xrf.rbl1_11) at=$&te
let rbl_low = rbl_low + (idle11_1 lt 0.9*vsup)
meas tran idle11_2 find v(xrf.xcol11.rbl2) at=$&te
let rbl_low = rbl_low + (idle11_2 lt 0.9*vsup)
meas tran idle12_0 find v(xrf.xcol12.rbl0) at=$&te
let rbl_low = rbl_low + (idle12_0 lt 0.9*vsup)
meas tran idle12_1 find v(xrf.rbl1_12) at=$&te
let rbl_low = rbl_low + (idle12_1 lt 0.9*vsup)
meas tran idle12_2 find v(xrf.xcol12.rbl2) at=$&te
let rbl_low = rbl_low + (idle12_2 lt 0.9*vsup)
meas tran idle13_0 find v(xrf.xcol13.rbl0) at=$&te
let rbl_low = rbl_low + (idle13_0 lt 0.9*vsup)
meas tran idle13_1 find v(xrf.rbl1_13) at=$&te
let rbl_low = rbl_low + (idle13_1 lt 0.9*vsup)
meas tran idle13_2 find v(xrf.xcol13.rbl2) at=$&te
let rbl_low = rbl_low + (idle13_2 lt 0.9*vsup)
meas tran idle14_0 find v(xrf.xcol14.rbl0) at=$&te
let rbl_low = rbl_low + (idle14_0 lt 0.9*vsup)
meas tran idle14_1 find v(xrf.rbl1_14) at=$&te
let rbl_low = rbl_low + (idle14_1 lt 0.9*vsup)
meas tran idle14_2 find v(xrf.xcol14.rbl2) at=$&te
let rbl_low = rbl_low + (idle14_2 lt 0.9*vsup)
meas tran idle15_0 find v(xrf.xcol15.rbl0) at=$&te
let rbl_low = rbl_low + (idle15_0 lt 0.9*vsup)
meas tran idle15_1 find v(xrf.xcol15.rbl1) at=$&te
let rbl_low = rbl_low + (idle15_1 lt 0.9*vsup)
meas tran idle15_2 find v(xrf.xcol15.rbl2) at=$&te
let rbl_low = rbl_low + (idle15_2 lt 0.9*vsup)

* no wordline above 10% of the supply before the first edge
let wl_high = 0
meas tran ramp_rwl0_0 max v(xrf.rwl0_0) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_0 gt 0.1*vsup)
meas tran ramp_rwl0_1 max v(xrf.rwl0_1) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_1 gt 0.1*vsup)
meas tran ramp_rwl0_2 max v(xrf.rwl0_2) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_2 gt 0.1*vsup)
meas tran ramp_rwl0_3 max v(xrf.rwl0_3) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_3 gt 0.1*vsup)
meas tran ramp_rwl0_4 max v(xrf.rwl0_4) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_4 gt 0.1*vsup)
meas tran ramp_rwl0_5 max v(xrf.rwl0_5) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_5 gt 0.1*vsup)
meas tran ramp_rwl0_6 max v(xrf.rwl0_6) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_6 gt 0.1*vsup)
meas tran ramp_rwl0_7 max v(xrf.rwl0_7) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_7 gt 0.1*vsup)
meas tran ramp_rwl0_8 max v(xrf.rwl0_8) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_8 gt 0.1*vsup)
meas tran ramp_rwl0_9 max v(xrf.rwl0_9) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_9 gt 0.1*vsup)
meas tran ramp_rwl0_10 max v(xrf.rwl0_10) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_10 gt 0.1*vsup)
meas tran ramp_rwl0_11 max v(xrf.rwl0_11) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_11 gt 0.1*vsup)
meas tran ramp_rwl0_12 max v(xrf.rwl0_12) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_12 gt 0.1*vsup)
meas tran ramp_rwl0_13 max v(xrf.rwl0_13) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_13 gt 0.1*vsup)
meas tran ramp_rwl0_14 max v(xrf.rwl0_14) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_14 gt 0.1*vsup)
meas tran ramp_rwl0_15 max v(xrf.rwl0_15) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl0_15 gt 0.1*vsup)
meas tran ramp_rwl1_0 max v(xrf.rwl1_0) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_0 gt 0.1*vsup)
meas tran ramp_rwl1_1 max v(xrf.rwl1_1) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_1 gt 0.1*vsup)
meas tran ramp_rwl1_2 max v(xrf.rwl1_2) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_2 gt 0.1*vsup)
meas tran ramp_rwl1_3 max v(xrf.rwl1_3) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_3 gt 0.1*vsup)
meas tran ramp_rwl1_4 max v(xrf.rwl1_4) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_4 gt 0.1*vsup)
meas tran ramp_rwl1_5 max v(xrf.rwl1_5) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_5 gt 0.1*vsup)
meas tran ramp_rwl1_6 max v(xrf.rwl1_6) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_6 gt 0.1*vsup)
meas tran ramp_rwl1_7 max v(xrf.rwl1_7) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_7 gt 0.1*vsup)
meas tran ramp_rwl1_8 max v(xrf.rwl1_8) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_8 gt 0.1*vsup)
meas tran ramp_rwl1_9 max v(xrf.rwl1_9) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_9 gt 0.1*vsup)
meas tran ramp_rwl1_10 max v(xrf.rwl1_10) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_10 gt 0.1*vsup)
meas tran ramp_rwl1_11 max v(xrf.rwl1_11) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_11 gt 0.1*vsup)
meas tran ramp_rwl1_12 max v(xrf.rwl1_12) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_12 gt 0.1*vsup)
meas tran ramp_rwl1_13 max v(xrf.rwl1_13) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_13 gt 0.1*vsup)
meas tran ramp_rwl1_14 max v(xrf.rwl1_14) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_14 gt 0.1*vsup)
meas tran ramp_rwl1_15 max v(xrf.rwl1_15) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl1_15 gt 0.1*vsup)
meas tran ramp_rwl2_0 max v(xrf.rwl2_0) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_0 gt 0.1*vsup)
meas tran ramp_rwl2_1 max v(xrf.rwl2_1) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_1 gt 0.1*vsup)
meas tran ramp_rwl2_2 max v(xrf.rwl2_2) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_2 gt 0.1*vsup)
meas tran ramp_rwl2_3 max v(xrf.rwl2_3) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_3 gt 0.1*vsup)
meas tran ramp_rwl2_4 max v(xrf.rwl2_4) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_4 gt 0.1*vsup)
meas tran ramp_rwl2_5 max v(xrf.rwl2_5) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_5 gt 0.1*vsup)
meas tran ramp_rwl2_6 max v(xrf.rwl2_6) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_6 gt 0.1*vsup)
meas tran ramp_rwl2_7 max v(xrf.rwl2_7) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_7 gt 0.1*vsup)
meas tran ramp_rwl2_8 max v(xrf.rwl2_8) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_8 gt 0.1*vsup)
meas tran ramp_rwl2_9 max v(xrf.rwl2_9) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_9 gt 0.1*vsup)
meas tran ramp_rwl2_10 max v(xrf.rwl2_10) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_10 gt 0.1*vsup)
meas tran ramp_rwl2_11 max v(xrf.rwl2_11) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_11 gt 0.1*vsup)
meas tran ramp_rwl2_12 max v(xrf.rwl2_12) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_12 gt 0.1*vsup)
meas tran ramp_rwl2_13 max v(xrf.rwl2_13) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_13 gt 0.1*vsup)
meas tran ramp_rwl2_14 max v(xrf.rwl2_14) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_14 gt 0.1*vsup)
meas tran ramp_rwl2_15 max v(xrf.rwl2_15) from=0 to=$&te
let wl_high = wl_high + (ramp_rwl2_15 gt 0.1*vsup)
meas tran ramp_wwl0_0 max v(xrf.wwl0_0) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_0 gt 0.1*vsup)
meas tran ramp_wwl0_1 max v(xrf.wwl0_1) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_1 gt 0.1*vsup)
meas tran ramp_wwl0_2 max v(xrf.wwl0_2) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_2 gt 0.1*vsup)
meas tran ramp_wwl0_3 max v(xrf.wwl0_3) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_3 gt 0.1*vsup)
meas tran ramp_wwl0_4 max v(xrf.wwl0_4) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_4 gt 0.1*vsup)
meas tran ramp_wwl0_5 max v(xrf.wwl0_5) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_5 gt 0.1*vsup)
meas tran ramp_wwl0_6 max v(xrf.wwl0_6) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_6 gt 0.1*vsup)
meas tran ramp_wwl0_7 max v(xrf.wwl0_7) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_7 gt 0.1*vsup)
meas tran ramp_wwl0_8 max v(xrf.wwl0_8) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_8 gt 0.1*vsup)
meas tran ramp_wwl0_9 max v(xrf.wwl0_9) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_9 gt 0.1*vsup)
meas tran ramp_wwl0_10 max v(xrf.wwl0_10) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_10 gt 0.1*vsup)
meas tran ramp_wwl0_11 max v(xrf.wwl0_11) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_11 gt 0.1*vsup)
meas tran ramp_wwl0_12 max v(xrf.wwl0_12) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_12 gt 0.1*vsup)
meas tran ramp_wwl0_13 max v(xrf.wwl0_13) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_13 gt 0.1*vsup)
meas tran ramp_wwl0_14 max v(xrf.wwl0_14) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_14 gt 0.1*vsup)
meas tran ramp_wwl0_15 max v(xrf.wwl0_15) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl0_15 gt 0.1*vsup)
meas tran ramp_wwl1_0 max v(xrf.wwl1_0) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_0 gt 0.1*vsup)
meas tran ramp_wwl1_1 max v(xrf.wwl1_1) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_1 gt 0.1*vsup)
meas tran ramp_wwl1_2 max v(xrf.wwl1_2) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_2 gt 0.1*vsup)
meas tran ramp_wwl1_3 max v(xrf.wwl1_3) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_3 gt 0.1*vsup)
meas tran ramp_wwl1_4 max v(xrf.wwl1_4) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_4 gt 0.1*vsup)
meas tran ramp_wwl1_5 max v(xrf.wwl1_5) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_5 gt 0.1*vsup)
meas tran ramp_wwl1_6 max v(xrf.wwl1_6) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_6 gt 0.1*vsup)
meas tran ramp_wwl1_7 max v(xrf.wwl1_7) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_7 gt 0.1*vsup)
meas tran ramp_wwl1_8 max v(xrf.wwl1_8) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_8 gt 0.1*vsup)
meas tran ramp_wwl1_9 max v(xrf.wwl1_9) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_9 gt 0.1*vsup)
meas tran ramp_wwl1_10 max v(xrf.wwl1_10) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_10 gt 0.1*vsup)
meas tran ramp_wwl1_11 max v(xrf.wwl1_11) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_11 gt 0.1*vsup)
meas tran ramp_wwl1_12 max v(xrf.wwl1_12) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_12 gt 0.1*vsup)
meas tran ramp_wwl1_13 max v(xrf.wwl1_13) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_13 gt 0.1*vsup)
meas tran ramp_wwl1_14 max v(xrf.wwl1_14) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_14 gt 0.1*vsup)
meas tran ramp_wwl1_15 max v(xrf.wwl1_15) from=0 to=$&te
let wl_high = wl_high + (ramp_wwl1_15 gt 0.1*vsup)
let errors = errors + rbl_low + wl_high
print rbl_low
print wl_high
print errors
.endc
.end
