Haspr read butterfly of the bitcell

* SUPPLIES AND READ CONDITION
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vgnd vgnd 0 0

* OPENED LOOP
* Both inputs follow one source, so the two curves share one sweep.
vin in 0 0
xtrue qt in bl wl vdd vgnd 0 haspr_halfcell
xcomp qc in blb wl vdd vgnd 0 haspr_halfcell

.dc vin 0 {vdd} 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(qt) v(qc)
run
wrdata snm_read.txt v(qt) v(qc)
.endc

.end
