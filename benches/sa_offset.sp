* Haspr sense amplifier offset on one column, found by bisection on one mismatch sample

.include build/xschem/haspr_bitcell.spice
.include spice/haspr_column.sp
.option method=gear klu

* PARAMETERS
* p sets the read pulse: p > 0 pulses WL0 for p seconds and discharges BL, p < 0 pulses WL1 for
* -p and discharges BLB. Below one edge the pulse shrinks in height instead of width, so the split
* goes to zero smoothly with p and the bisection sees no step at p = 0.
.param p=0 edge=30p start=1.5n
.param width={abs(p)}
.param hold={max(width - edge, 0) + 1f}
.param level0={vdd * min(max(p, 0) / edge, 1)}
.param level1={vdd * min(max(-p, 0) / edge, 1)}

* SUPPLIES
vdd vdd 0 {vdd}
vce ce_l 0 {vdd}
vwe we_l 0 0
vweb we_lb 0 {vdd}
vclamp clamp 0 0
vdin din 0 0

* CLOCK
* The host's kit buffer with the clock pins of its 41 flops (3.56 fF each at ss), so the edge at
* the timing block is as slow as in the macro testbenches.
vclk clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
xclk clk clk_src vdd 0 sg13g2_buf_8
ccw clk 0 10f
cclk_host clk 0 146f

* TIMING
xtim clk ce_l we_l we_lb clamp le leb pre_n wlen sae iso ole oleb wden vdd vdd 0 haspr_timing

* WORDLINES
vwl0 wl0 0 pwl(0 0 {start} 0 {start + edge} {level0} {start + edge + hold} {level0} {start + 2 * edge + hold} 0)
vwl1 wl1 0 pwl(0 0 {start} 0 {start + edge} {level1} {start + edge + hold} {level1} {start + 2 * edge + hold} 0)

* COLUMN
* VGND is held on ground, so the footer's rise in a read is left out.
xcol wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_n sae iso ole oleb clamp wden le leb din dout vdd vdd 0 0 haspr_column
cdout dout 0 10f

* LOADS OF COLUMNS 1 TO 15
* Gate and wire loads copied from the slice.
clpre pre_n 0 17.7f
clsae sae 0 28.5f
cliso iso 0 19.7f
clole ole 0 7.64f
cloleb oleb 0 9.48f
clle le 0 7.64f
clleb leb 0 9.48f
clclamp clamp 0 7.20f
clwden wden 0 34.5f
cpren pre_n 0 18.7f
csae sae 0 19.2f
ciso iso 0 20.4f
cole ole 0 78.0f
coleb oleb 0 80.8f
cle le 0 80.4f
cleb leb 0 81.8f
cclamp clamp 0 35.0f
cwden wden 0 21.8f
cwlen wlen 0 5.3f

* PRELOAD
* Cell 0 holds a 0 on the BL side and cell 1 a 1, so each wordline discharges one bitline.
.ic v(xcol.q0)=0 v(xcol.qb0)={vdd}
.ic v(xcol.q1)={vdd} v(xcol.qb1)=0
.ic v(xcol.q2)=0 v(xcol.qb2)={vdd}
.ic v(xcol.q3)={vdd} v(xcol.qb3)=0
.ic v(xcol.q4)=0 v(xcol.qb4)={vdd}
.ic v(xcol.q5)={vdd} v(xcol.qb5)=0
.ic v(xcol.q6)=0 v(xcol.qb6)={vdd}
.ic v(xcol.q7)={vdd} v(xcol.qb7)=0
.ic v(xcol.q8)=0 v(xcol.qb8)={vdd}
.ic v(xcol.q9)={vdd} v(xcol.qb9)=0
.ic v(xcol.q10)=0 v(xcol.qb10)={vdd}
.ic v(xcol.q11)={vdd} v(xcol.qb11)=0
.ic v(xcol.q12)=0 v(xcol.qb12)={vdd}
.ic v(xcol.q13)={vdd} v(xcol.qb13)=0
.ic v(xcol.q14)=0 v(xcol.qb14)={vdd}
.ic v(xcol.q15)={vdd} v(xcol.qb15)=0

.control
set num_threads=1
save v(vdd) v(clk) v(pre_n) v(sae) v(ole) v(xcol.bl) v(xcol.blb) v(dout)

* TIMING RUN
* No pulse, so the bitlines stay at precharge and the read gives the sign of the offset. The
* pulse window and the stop time come from this run. The pulse starts when PRE_N is half way up
* and ends at least 100 ps before SAE gets there, because the sense nodes lag the bitlines
* through the isolation devices. A pulse that ended 20 ps before SAE read 7.8 mV high at sf.
* The reach below counts the pulse's two edges of 30 ps.
tran 20p 8n
let supply = v(vdd)[0]
set supply = $&supply
let half = $supply / 2
set half = $&half
meas tran t_clk when v(clk)=$half rise=1
meas tran t_pre when v(pre_n)=$half rise=1
meas tran t_sae when v(sae)=$half rise=1
meas tran t_ole when v(ole)=$half fall=1
meas tran split0 find v(xcol.bl) at=$&t_sae
meas tran split0b find v(xcol.blb) at=$&t_sae
let out = v(dout)[length(v(dout)) - 1]
let t_pre_ns = (t_pre - t_clk) * 1e9
let t_sae_ns = (t_sae - t_clk) * 1e9
print t_pre_ns t_sae_ns
let first = t_pre
let reach = t_sae - 100p - first - 2 * 30p
let stop = t_ole + 300p
set first = $&first
set reach = $&reach
set stop = $&stop
let split = split0 - split0b
set split = $&split
if out > $half
  set low = 0
  set high = $reach
  set split_low = $split
  set split_high = 0
  set seen_low = 1
  set seen_high = 0
else
  let bound = -$reach
  set low = $&bound
  set high = 0
  set split_low = 0
  set split_high = $split
  set seen_low = 0
  set seen_high = 1
end
destroy all

* BISECTION
* A read of 1 means the split is above the offset, so p is below the flip. Numbers live in set
* variables, because each run makes a new plot.
alterparam start = $first
set step = 0
let count = 0
while count < 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam p = $middle
  reset
  tran 20p $stop
  meas tran t_sae when v(sae)=$half rise=1
  meas tran at_bl find v(xcol.bl) at=$&t_sae
  meas tran at_blb find v(xcol.blb) at=$&t_sae
  let split = at_bl - at_blb
  set split = $&split
  let out = v(dout)[length(v(dout)) - 1]
  if out > $half
    set low = $middle
    set split_low = $split
    set seen_low = 1
  else
    set high = $middle
    set split_high = $split
    set seen_high = 1
  end
  destroy all
  let count = $step + 1
  set step = $&count
end

* RESULT
* offset_mv is BL minus BLB at SAE's half-way point where the read turns from 0 to 1, so a
* positive offset needs BL above BLB by that much to read a 1. The bracket's two ends must both
* have been simulated, else no figure is printed.
let found = $seen_low * $seen_high
if found > 0
  let offset_mv = ($split_low + $split_high) / 2 * 1e3
  let pulse_ps = ($low + $high) / 2 * 1e12
  print offset_mv pulse_ps
else
  echo no flip within the pulse window
end
.endc
.end
