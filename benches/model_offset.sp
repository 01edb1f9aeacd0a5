* Haspr model block: sense amplifier offset from ideal bitline sources, found by bisection on one mismatch sample

* SUPPLIES AND BITLINES
* The bitlines are held by sources, so the figure is the amplifier's own offset with its
* isolation devices, apart from any bitline imbalance.
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vole ole 0 {vdd}
voleb oleb 0 0
vclamp clamp 0 0

* SENSE ENABLE AND ISOLATION
* Both rise together with 60 ps edges 1 ns in, as the timing block's drivers give them.
vsae sae 0 pwl(0 0 1n 0 1.06n {vdd})
viso iso 0 pwl(0 0 1n 0 1.06n {vdd})

xsa bl blb sae iso ole oleb clamp dout vdd vdd 0 haspr_senseamp
cdout dout 0 10f

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
set low = -0.2
set high = 0.2
set step = 0

* BISECTION
* BLB sits split below BL. A positive split reads one way and a negative one the other, so the
* decision flips at the offset. Numbers live in set variables, because each run makes a new plot.
let count = 0
while count < 14
  let split = ($low + $high) / 2
  let level = $supply - split
  set split = $&split
  alter vblb dc = $&level
  tran 5p 2.2n
  let out = v(dout)[length(v(dout)) - 1]
  if out > $supply / 2
    set high = $split
  else
    set low = $split
  end
  destroy all
  let count = $step + 1
  set step = $&count
end
let offset_mv = ($low + $high) / 2 * 1e3
print offset_mv
.endc
.end
