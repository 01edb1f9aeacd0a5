Haspr sequencer in kit cells: reset, sleep entry and release, sleep current with the clock stopped

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/seq/haspr_seq.spice
.option method=gear reltol=1e-4

* SUPPLIES
* The sequencer has its own source, so the bench drivers and loads stay out of
* the measured current.
Vseq   vdd    0 1.2
Vbench vbench 0 1.2

* STIMULUS
* Each input comes through a kit inverter on the bench supply, so the sources
* below carry the inverted levels. Rising CLK edges are at 10 ns + k * 20 ns,
* twelve of them, and the clock then stays low.
Vclk   clk_src   0 PULSE(1.2 0 9.95n 100p 100p 9.9n 20n 12)
Vrst   rst_src   0 PWL(0 1.2 35n 1.2 35.1n 0 4100n 0 4100.1n 1.2)
Vsleep sleep_src 0 PWL(0 1.2 85n 1.2 85.1n 0 145n 0 145.1n 1.2 205n 1.2 205.1n 0)
Xdrv_clk   CLK   clk_src   vbench 0 sg13g2_inv_1
Xdrv_rst   RST_N rst_src   vbench 0 sg13g2_inv_1
Xdrv_sleep SLEEP sleep_src vbench 0 sg13g2_inv_1

* SEQUENCER
Xseq CLK RST_N SLEEP READY WL_BLOCK SLEEP_ACT CLAMP vdd 0 haspr_seq

* LOADS
* One kit inverter and 10 fF of estimated wire on every output.
Xload_ready ready_b     READY     vbench 0 sg13g2_inv_1
Xload_block wl_block_b  WL_BLOCK  vbench 0 sg13g2_inv_1
Xload_sleep sleep_act_b SLEEP_ACT vbench 0 sg13g2_inv_1
Xload_clamp clamp_b     CLAMP     vbench 0 sg13g2_inv_1
Cready READY     0 10f
Cblock WL_BLOCK  0 10f
Csleep SLEEP_ACT 0 10f
Cclamp CLAMP     0 10f

.control
set num_threads=1
save v(CLK) v(RST_N) v(SLEEP) v(READY) v(WL_BLOCK) v(SLEEP_ACT) v(CLAMP) i(Vseq)

* Coupling from CLK moves a steady output by about 30 mV, so only a move of
* more than 0.1 V counts as a glitch.
let rail = 1.2
let glitch = 0.1

* EXPECTED STATES
* One sample 8 ns after every rising edge, one before the first edge, one late
* in the stopped-clock sleep and one after the reset there.
compose sample_ns      values 5 18 38 58 78 98 118 138 158 178 198 218 238 3900 4200
compose want_ready     values 0  0  0  1  1  0   0   0   0   1   1   0   0    0    0
compose want_wl_block  values 1  1  1  0  0  1   1   1   1   0   0   1   1    1    1
compose want_sleep_act values 0  0  0  0  0  0   1   1   0   0   0   0   1    1    0
compose want_clamp     values 1  1  1  0  0  0   1   1   1   0   0   0   1    1    1

foreach celsius 25 85
  option temp=$celsius
  tran 10n 4300n
  rusage trantime tranpoints

  let failures = 0
  if time[length(time) - 1] lt 4299e-9
    echo "FAIL at $celsius C: transient stopped early"
    let failures = failures + 1
  end

  let k = 0
  while k lt length(sample_ns)
    let at_ns = sample_ns[k]
    let at_s = at_ns * 1e-9
    foreach out ready wl_block sleep_act clamp
      * A failed meas keeps the old value, so each figure starts where it
      * fails its test. The sleep current below is primed the same way.
      let level = rail / 2
      meas tran level find v($out) at=$&at_s
      let want = want_{$out}[k]
      if abs(level - want * rail) gt 0.05
        echo "FAIL at $&at_ns ns, $celsius C: $out at $&level V, expected $&want"
        let failures = failures + 1
      end

      * Glitch test between two samples that expect the same level
      if k gt 0
        let before = k - 1
        let want_before = want_{$out}[before]
        if want_before eq want
          let from_s = sample_ns[before] * 1e-9
          let low = 0
          let high = rail
          meas tran low min v($out) from=$&from_s to=$&at_s
          meas tran high max v($out) from=$&from_s to=$&at_s
          if high - low gt glitch
            echo "FAIL before $&at_ns ns, $celsius C: $out moved $&low to $&high V"
            let failures = failures + 1
          end
        end
      end
    end
    let k = k + 1
  end

  * SLEEP CURRENT
  * Taken at 85 C only. Two windows late in the stopped-clock sleep show a
  * current that is still settling as a step between them.
  if $celsius eq 85
    let clk_max = rail
    let i_early = -1
    let i_late = 1
    meas tran clk_max max v(CLK) from=2000n to=4000n
    meas tran i_early avg i(Vseq) from=2000n to=3000n
    meas tran i_late  avg i(Vseq) from=3000n to=4000n
    let i_sleep_na = -i_late * 1e9
    let drift_pct = 100 * abs(i_late - i_early) / abs(i_late)
    if clk_max gt 0.1
      echo "FAIL at $celsius C: the clock did not stop"
      let failures = failures + 1
    end
    if drift_pct gt 1
      echo "FAIL at $celsius C: sleep current still moving by $&drift_pct %"
      let failures = failures + 1
    end
    if i_sleep_na le 0
      echo "FAIL at $celsius C: no sleep current measured"
      let failures = failures + 1
    end
    echo "i_sleep_na = $&i_sleep_na"
    echo "drift_pct = $&drift_pct"
  end

  echo "temp_c = $celsius"
  echo "failures = $&failures"
  if failures gt 0
    set run_failed
  end
  destroy all
end

if $?run_failed
  quit 1
end
.endc

.end
