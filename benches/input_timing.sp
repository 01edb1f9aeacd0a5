.option method=gear klu
* Without rshunt the operating point at sf was singular at the sense amplifier's output latch
* (xsa_ol). About a picoampere a node is harmless here, as no current is measured.
.option rshunt=1e12
.csparam setup_on = {with_setup}

* SUPPLIES
* VDDP comes through the header, so the latches and the LE drivers see its droop as in the macro.
* The header is sized for sixteen columns, so with one column here the droop is a little smaller.
vbench vddb 0 {vdd}
vmacro vddm 0 {vdd}
vsleep sleep_act 0 0
vclamp clamp 0 0
vready ready 0 {vdd}

* CLOCK
* 40 host flops sit on the clock as in the macro testbenches: the two below and 38 clock pins
* of 3.56 fF each.
vclk clk_src 0 pwl(0 0 1.4n 0 1.5n {vdd})
xclk clk clk_src vddb 0 sg13g2_buf_8
ccw clk 0 10f
cclk_host clk 0 135f

* HOST CLOCK-TO-OUTPUT
* One flop rises and one falls on the edge. The falling one is set by its slave node, because
* the kit flop has no set input.
xtq_r tq_r_h clk vddb vddb vddb 0 sg13g2_dfrbpq_1
xtq_f tq_f_h clk 0 vddb vddb 0 sg13g2_dfrbpq_1
.ic v(xtq_r.net5)=0 v(xtq_f.net5)={vdd}
rw_tq_r tq_r_h tq_r 50
cw_tq_r tq_r 0 3f
rw_tq_f tq_f_h tq_f 50
cw_tq_f tq_f 0 3f
* Transparent latches, as the pin load of a macro input
xlq_r tq_r vddp vddp 0 lq_r lqb_r vddp vddm 0 haspr_latch
xlq_f tq_f vddp vddp 0 lq_f lqb_f vddp vddm 0 haspr_latch

* PIN DRIVERS
* Each source stands for a host flop's Q node, and the control block moves its edge. The first
* run is a plain read of row 0.
vce ce_h 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd})
vwe we_h 0 pwl(0 0 1n 0 1.1n 0)
vaddr addr_h 0 pwl(0 0 1n 0 1.1n 0)
vdin din_h 0 pwl(0 0 1n 0 1.1n 0)
rw_ce ce_h ce 50
cw_ce ce 0 3f
rw_we we_h we 50
cw_we we 0 3f
rw_addr0 addr_h addr0 50
cw_addr0 addr0 0 3f
rw_addr1 addr_h addr1 50
cw_addr1 addr1 0 3f
rw_addr2 addr_h addr2 50
cw_addr2 addr2 0 3f
rw_addr3 addr_h addr3 50
cw_addr3 addr3 0 3f
rw_din din_h din 50
cw_din din 0 3f

* POWER SWITCHES
xhdr vddm vddp sleep_act clamp wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dout0
+ 0 vddm haspr_header
xftr vgnd sleep_act vddm 0 haspr_footer

* INPUT LATCHES
XMPR1 ready_d1 ready vddp vddm sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR1 ready_d1 ready 0 0 sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMPR2 ready_d ready_d1 vddp vddm sg13_lv_pmos w=0.3u l=1.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMNR2 ready_d ready_d1 0 0 sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlce ce ready_d le leb ce_l ce_lb vddp vddm 0 haspr_latch
xlwe we vddp le leb we_l we_lb vddp vddm 0 haspr_latch
xla0 addr0 vddp le leb a0 ab0 vddp vddm 0 haspr_latch
xla1 addr1 vddp le leb a1 ab1 vddp vddm 0 haspr_latch
xla2 addr2 vddp le leb a2 ab2 vddp vddm 0 haspr_latch
xla3 addr3 vddp le leb a3 ab3 vddp vddm 0 haspr_latch

* TIMING
xtim clk ce_l we_l we_lb clamp le leb pre_n wlen sae iso ole oleb wden vddp vddm 0 haspr_timing

* ROW DECODER
xr0 a0 a1 a2 a3 wlen wl0 vddp vddm 0 haspr_rowdec
xr1 ab0 a1 a2 a3 wlen wl1 vddp vddm 0 haspr_rowdec
xr2 a0 ab1 a2 a3 wlen wl2 vddp vddm 0 haspr_rowdec
xr3 ab0 ab1 a2 a3 wlen wl3 vddp vddm 0 haspr_rowdec
xr4 a0 a1 ab2 a3 wlen wl4 vddp vddm 0 haspr_rowdec
xr5 ab0 a1 ab2 a3 wlen wl5 vddp vddm 0 haspr_rowdec
xr6 a0 ab1 ab2 a3 wlen wl6 vddp vddm 0 haspr_rowdec
xr7 ab0 ab1 ab2 a3 wlen wl7 vddp vddm 0 haspr_rowdec
xr8 a0 a1 a2 ab3 wlen wl8 vddp vddm 0 haspr_rowdec
xr9 ab0 a1 a2 ab3 wlen wl9 vddp vddm 0 haspr_rowdec
xr10 a0 ab1 a2 ab3 wlen wl10 vddp vddm 0 haspr_rowdec
xr11 ab0 ab1 a2 ab3 wlen wl11 vddp vddm 0 haspr_rowdec
xr12 a0 a1 ab2 ab3 wlen wl12 vddp vddm 0 haspr_rowdec
xr13 ab0 a1 ab2 ab3 wlen wl13 vddp vddm 0 haspr_rowdec
xr14 a0 ab1 ab2 ab3 wlen wl14 vddp vddm 0 haspr_rowdec
xr15 ab0 ab1 ab2 ab3 wlen wl15 vddp vddm 0 haspr_rowdec

* COLUMN
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae iso ole oleb clamp wden le leb din dout0 vddm vddp vgnd 0 haspr_column
cl0 dout0 0 10f
.ic v(dout0)=0
* Odd rows hold 1 and even rows 0. Row 0 holds 0 and row 15 holds 1, so each DIN step writes a
* flip into the row it addresses.
.ic v(xcol0.q0)=0 v(xcol0.qb0)={vdd}
.ic v(xcol0.q1)={vdd} v(xcol0.qb1)=0
.ic v(xcol0.q2)=0 v(xcol0.qb2)={vdd}
.ic v(xcol0.q3)={vdd} v(xcol0.qb3)=0
.ic v(xcol0.q4)=0 v(xcol0.qb4)={vdd}
.ic v(xcol0.q5)={vdd} v(xcol0.qb5)=0
.ic v(xcol0.q6)=0 v(xcol0.qb6)={vdd}
.ic v(xcol0.q7)={vdd} v(xcol0.qb7)=0
.ic v(xcol0.q8)=0 v(xcol0.qb8)={vdd}
.ic v(xcol0.q9)={vdd} v(xcol0.qb9)=0
.ic v(xcol0.q10)=0 v(xcol0.qb10)={vdd}
.ic v(xcol0.q11)={vdd} v(xcol0.qb11)=0
.ic v(xcol0.q12)=0 v(xcol0.qb12)={vdd}
.ic v(xcol0.q13)={vdd} v(xcol0.qb13)=0
.ic v(xcol0.q14)=0 v(xcol0.qb14)={vdd}
.ic v(xcol0.q15)={vdd} v(xcol0.qb15)=0

* LOADS OF COLUMNS 1 TO 15
* The gate and wire loads of the one-column slice, copied line for line. Its lumped read path is
* left out, because no figure here depends on the read current.
cg_wl0 wl0 0 3.65f
cg_wl1 wl1 0 3.65f
cg_wl2 wl2 0 3.65f
cg_wl3 wl3 0 3.65f
cg_wl4 wl4 0 3.65f
cg_wl5 wl5 0 3.65f
cg_wl6 wl6 0 3.65f
cg_wl7 wl7 0 3.65f
cg_wl8 wl8 0 3.65f
cg_wl9 wl9 0 3.65f
cg_wl10 wl10 0 3.65f
cg_wl11 wl11 0 3.65f
cg_wl12 wl12 0 3.65f
cg_wl13 wl13 0 3.65f
cg_wl14 wl14 0 3.65f
cg_wl15 wl15 0 3.65f
cg_pre_n pre_n 0 17.7f
cg_sae sae 0 28.5f
cg_iso iso 0 19.7f
cg_ole ole 0 7.64f
cg_oleb oleb 0 9.48f
cg_le le 0 7.64f
cg_leb leb 0 9.48f
cg_clamp clamp 0 7.20f
cg_wden wden 0 34.5f
cg_vgnd vgnd 0 86.8f
cw_wl0 wl0 0 26.7f
cw_wl1 wl1 0 26.7f
cw_wl2 wl2 0 26.7f
cw_wl3 wl3 0 26.7f
cw_wl4 wl4 0 26.7f
cw_wl5 wl5 0 26.7f
cw_wl6 wl6 0 26.7f
cw_wl7 wl7 0 26.7f
cw_wl8 wl8 0 26.7f
cw_wl9 wl9 0 26.7f
cw_wl10 wl10 0 26.7f
cw_wl11 wl11 0 26.7f
cw_wl12 wl12 0 26.7f
cw_wl13 wl13 0 26.7f
cw_wl14 wl14 0 26.7f
cw_wl15 wl15 0 26.7f
cw_pre_n pre_n 0 18.7f
cw_sae sae 0 19.2f
cw_iso iso 0 20.4f
cw_ole ole 0 78.0f
cw_oleb oleb 0 80.8f
cw_le le 0 80.4f
cw_leb leb 0 81.8f
cw_clamp clamp 0 35.0f
cw_wden wden 0 21.8f
cw_wlen wlen 0 5.3f
cw_a0 a0 0 5.3f
cw_ab0 ab0 0 5.3f
cw_a1 a1 0 5.3f
cw_ab1 ab1 0 5.3f
cw_a2 a2 0 5.3f
cw_ab2 ab2 0 5.3f
cw_a3 a3 0 5.3f
cw_ab3 ab3 0 5.3f
cw_vgnd vgnd 0 323f
cw_vddp vddp 0 199f

* Every run starts from an operating point with the clock low and the latches transparent. A
* hold step launches the new value after the edge and passes when the latch output never moves
* more than 10% of VDD from the value before the edge. A setup step launches it before the edge
* and passes when the latch output ends within 10% of VDD of the new value. Both also need the
* right outcome:
* - a read: the addressed wordline above 90% of its peak in a plain read, the other below 10%
*   of VDD
* - no access: WLEN and the wordline below 10% of VDD
* - a write: WDEN above 90% of VDD, and the addressed cell holding the latched DIN at the end
* - no write: WDEN below 10% of VDD
.tran 25p 4.6n
.control
save v(vddm) v(clk) v(tq_r_h) v(tq_f_h) v(ce_l) v(we_l) v(a0) v(a1) v(a2) v(a3) v(wlen) v(wden) v(wl0) v(wl15)
save v(xcol0.din_l) v(xcol0.din_lb) v(xcol0.q0) v(xcol0.q15)

* CLOCK EDGE AND HOST FLOPS
run
let vsup = v(vddm)[0]
let half = 0.5 * vsup
let low = 0.1 * vsup
let high = 0.9 * vsup
meas tran t_edge when v(clk)=$&half rise=1
meas tran t_qr when v(tq_r_h)=$&half rise=1
meas tran t_qf when v(tq_f_h)=$&half fall=1
meas tran t_r10 when v(tq_r_h)=$&low rise=1
meas tran t_r90 when v(tq_r_h)=$&high rise=1
meas tran t_f90 when v(tq_f_h)=$&high fall=1
meas tran t_f10 when v(tq_f_h)=$&low fall=1
let tcq_rise_ns = (t_qr - t_edge) * 1e9
let tcq_fall_ns = (t_qf - t_edge) * 1e9
echo "tcq rise $&tcq_rise_ns" > input_hold.dat
echo "tcq fall $&tcq_fall_ns" >> input_hold.dat
let wordline_peak = vecmax(v(wl0))
echo "wordline peak of a plain read: $&wordline_peak V"

* Vectors belong to the plot of the run that made them, so whatever outlives a run is kept in
* shell variables. The pin edges copy the flop's own 10-90% times, stretched to a full ramp.
let ramp_rise = (t_r90 - t_r10) / 0.8
let ramp_fall = (t_f10 - t_f90) / 0.8
set vsup_v = $&vsup
set edge_v = $&t_edge
set ramp_rise_v = $&ramp_rise
set ramp_fall_v = $&ramp_fall
set wordline_v = $&wordline_peak

* BISECTIONS
* Classes 0 to 3 are CE, WE, ADDR and DIN, kind 0 is hold and 1 setup, direction 0 a rising
* launch and 1 a falling one. Launch times are from the clock edge at the pin.
if setup_on > 0.5
  set kinds_v = ( 0 1 )
else
  set kinds_v = ( 0 )
end
foreach class_v 0 1 2 3
  foreach kind_v $kinds_v
    foreach direction_v 0 1
      if $kind_v = 0
        set early_v = -1.2e-9
        set late_v = 0.88e-9
      else
        set early_v = -1.28e-9
        set late_v = 0.4e-9
      end

      repeat 9
        let vsup = $vsup_v
        let half = 0.5 * vsup
        let class = $class_v
        let kind = $kind_v
        let direction = $direction_v
        let early = $early_v
        let late = $late_v
        if direction = 0
          let old = 0
          let new = vsup
          let ramp = $ramp_rise_v
        else
          let old = vsup
          let new = 0
          let ramp = $ramp_fall_v
        end
        if kind = 0
          let want = old
        else
          let want = new
        end
        let launch = 0.5 * (early + late)
        let ta = $edge_v + launch - 0.5 * ramp
        let tb = ta + ramp
        set launch_v = $&launch
        set want_v = $&want

        * pins
        let ce_a = vsup
        let ce_b = vsup
        let we_a = 0
        let we_b = 0
        let addr_a = 0
        let addr_b = 0
        let din_a = 0
        let din_b = 0
        if class = 0
          let ce_a = old
          let ce_b = new
        end
        if class = 1
          let we_a = old
          let we_b = new
          let din_a = vsup
          let din_b = vsup
        end
        if class = 2
          let addr_a = old
          let addr_b = new
        end
        if class = 3
          let we_a = vsup
          let we_b = vsup
          let din_a = old
          let din_b = new
          if want < half
            let addr_a = vsup
            let addr_b = vsup
          end
        end
        alter @vce[pwl] = [ 0 $&ce_a $&ta $&ce_a $&tb $&ce_b ]
        alter @vwe[pwl] = [ 0 $&we_a $&ta $&we_a $&tb $&we_b ]
        alter @vaddr[pwl] = [ 0 $&addr_a $&ta $&addr_a $&tb $&addr_b ]
        alter @vdin[pwl] = [ 0 $&din_a $&ta $&din_a $&tb $&din_b ]
        run

        * latch outputs
        let vsup = $vsup_v
        let half = 0.5 * vsup
        let low = 0.1 * vsup
        let high = 0.9 * vsup
        let class = $class_v
        let kind = $kind_v
        let want = $want_v
        let launch = $launch_v
        let selected = 0.9 * $wordline_v
        let last = length(time) - 1
        if class = 0
          let q = v(ce_l)
        end
        if class = 1
          let q = v(we_l)
        end
        if class = 2
          let q = v(a0)
        end
        if class = 3
          let q = v(xcol0.din_l)
        end
        if kind = 0
          let moved = vecmax(abs(q - want))
        else
          let moved = abs(q[last] - want)
        end
        if class = 2
          let q = v(a1)
          if kind = 0
            let other = vecmax(abs(q - want))
          else
            let other = abs(q[last] - want)
          end
          if other > moved
            let moved = other
          end
          let q = v(a2)
          if kind = 0
            let other = vecmax(abs(q - want))
          else
            let other = abs(q[last] - want)
          end
          if other > moved
            let moved = other
          end
          let q = v(a3)
          if kind = 0
            let other = vecmax(abs(q - want))
          else
            let other = abs(q[last] - want)
          end
          if other > moved
            let moved = other
          end
        end
        if class = 3
          let q = v(xcol0.din_lb)
          if kind = 0
            let other = vecmax(abs(q - (vsup - want)))
          else
            let other = abs(q[last] - (vsup - want))
          end
          if other > moved
            let moved = other
          end
        end
        let held = moved <= low

        * outcome
        let wl0_max = vecmax(v(wl0))
        let wl15_max = vecmax(v(wl15))
        if class = 0
          if want > half
            let right = wl0_max >= selected
          else
            let right = (vecmax(v(wlen)) <= low) * (wl0_max <= low)
          end
        end
        if class = 1
          if want > half
            let right = vecmax(v(wden)) >= high
          else
            let right = vecmax(v(wden)) <= low
          end
        end
        if class = 2
          if want > half
            let right = (wl15_max >= selected) * (wl0_max <= low)
          else
            let right = (wl0_max >= selected) * (wl15_max <= low)
          end
        end
        if class = 3
          if want > half
            let q = v(xcol0.q0)
          else
            let q = v(xcol0.q15)
          end
          let right = abs(q[last] - want) <= low
        end
        let pass = held * right

        let launch_ns = launch * 1e9
        let moved_mv = moved * 1e3
        echo "step $class_v $kind_v $direction_v $&launch_ns $&pass $&moved_mv $&right" >> input_hold.dat

        * the passing side of a hold step is the late one, of a setup step the early one
        if kind = 0
          if pass > 0.5
            set late_v = $&launch
          else
            set early_v = $&launch
          end
        else
          if pass > 0.5
            set early_v = $&launch
          else
            set late_v = $&launch
          end
        end
      end
    end
  end
end
.endc
