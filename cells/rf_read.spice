* rf_read read port strip
.subckt rf_read rbl win dout vdd vss

* precharge and keeper
xpre   rbl win kfb vdd vss rf_rbl

* sense stage and chopper
xsense rbl kfb dout vdd vss rf_sense
.ends
