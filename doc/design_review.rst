Design review findings
======================

The plan was reviewed before design work by working concrete cases through it. Each finding is
kept here with the part of the design that answers it and the test or run that covers it. Where
the part does not exist yet, the case stays on the pending list (``signoff/pending``).

Figures named here come from the schematic testbenches run by ``signoff`` at the corner given,
unless marked otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - Periphery leakage on plain VDD alone reaches the 200 nA retention limit at 85 C.
     - high
     - The periphery sits on VDDP behind a PMOS header that is off in sleep. Always-on clamps
       hold the wordlines and DOUT low. Every N-well stays on VDD.
     - ``retention_current`` row (sleep testbench, tt at 85 C), which prints the current of the
       array, the header, the clamps, the sequencer and the input pins apart.
   * - 2
     - Input latches reopen at the falling edge while a write wordline is still high.
     - high
     - A self-timed access pulse starts at the rising edge. The latches stay closed from the
       rising edge to the end of the pulse (LEB is the OR of CLK and the pulse), and the pulse
       ends in under 3 ns.
     - ``function_typical`` row, with sixteen back-to-back writes from kit flip-flops.
   * - 3
     - A junction-and-wire sum misses the overlap, fringe and sense-node parts of the bitline.
     - high
     - The depletion-law module fits a per-width term from a third geometry, and its bitline
       budget counts the sense node behind the conducting isolation.
     - The module's own tests. The ``bitline_capacitance`` row waits for the drawn column.
   * - 4
     - The output latch races the sense-amplifier reset when the isolation shares SAE.
     - medium
     - ISO has its own gate and driver. The output latch closes at the end of the pulse, and
       SAE and ISO fall one sense delay later, after which precharge returns.
     - ``access`` row at every corner; reads after writes in the function testbench.
   * - 5
     - WL_BLOCK changing at the falling edge makes a runt wordline on release.
     - medium
     - The sequencer is clocked on the rising edge only. READY gates CE ahead of its latch, so
       the timing block sees latched signals only. An access on the release edge is ignored.
     - Retention and sleep testbenches hold CE high across the release edge. The sequencer's
       Icarus testbench.
   * - 6
     - VGND never settles in a cold sleep sized at 85 C, so retention is not really tested.
     - medium
     - Every sleeping testbench sleeps 4 ms, prints VGND at wake, and is refused when VGND still
       drifts faster than 5 V/s (0.5 mV in 100 us) over the last fifth of the sleep.
     - ``haspr.readcheck`` and its tests; retention and sleep testbenches.
   * - 7
     - CI overruns 30 minutes.
     - medium
     - Not met. On sixteen extracted columns a retention run takes 54 to 56 minutes at trtol 3
       (85 to 91 at trtol 1), so the CI run is well past 30 minutes on eight cores. The README's
       CPU table gives the cost and the truncation tolerance of each testbench.
     - CI wall time in the README.
   * - 8
     - Decap fill on the sequencer leaks unseen.
     - medium
     - The sequencer's flow fills with sg13g2_fill_1 and sg13g2_fill_2 only.
     - ``sequencer_route`` in the CI run of de2c2cf. The sleep testbench ran on the routed netlist
       in the CI run of 6ab4c9f (77.12 nA at tt, 1.2 V and 85 C, against 74.5 nA on the Yosys
       netlist); the macro testbenches keep the Yosys netlist (note on the routed sequencer).
   * - 9
     - The sense delay is far longer than the split needs, so bitlines swing fully.
     - medium
     - The chain is sized from the module's bitline capacitance and the cell current.
     - Still open. The ``read_mismatch`` run of the CI (schematic) shows a bitline split of 1105 to 1127 mV at SAE
       over 40 samples at ss, so the chain is longer than a read needs. The ``read_energy`` row
       is met at 1.37 pJ all the same. The replica-bitline read is on the pending list.
   * - 10
     - Reads after wake may time bits with no edge.
     - low
     - DOUT is forced low in sleep and through the held cycle; reads are checked for every bit
       that changes, and a bit that should change but does not is counted.
     - ``haspr.readcheck`` (``untimed_bits``); wake and access rows.
   * - 11
     - The slowest speed point is ss at 1.08 V and 85 C, which no corner covers.
     - low
     - A run of the access testbench at ss and 1.08 V with the temperature raised to 85 C,
       outside CI.
     - ``signoff sim signoff/haspr.toml access --corner ss_1p08V_m20C --at temp=85``
       (schematic): 2.28 ns against 2.14 ns at -20 C, no read errors.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - At wake the periphery powers up with its latches closed in arbitrary states, and an
       unclamped wordline or a stray access pulse can write a word.
     - high
     - CLAMP stays high through the cycle after release: it clamps every wordline and DOUT, and
       holds the access pulse in reset. WL_BLOCK falls after edge m+1 and the first access is
       served at m+2, so wake is two periods and one access.
     - Retention and sleep testbenches; the sequencer's Icarus testbench. Only one power-up
       state per corner is simulated.
   * - 2
     - Input pins driven high can power the sleeping periphery through pass gates, unseen by a
       testbench that measures only the macro's VDD.
     - high
     - Every input pin reaches transistor gates only (a NAND or an inverter first). The sleep
       testbench holds the address and data pins high and adds the current into every input pin
       to the sleep current.
     - Sleep testbench (``i_pins_na``).
   * - 3
     - A checkerboard cannot show a wrong or second row selected at the corners.
     - medium
     - The retention testbench's pattern carries distinct words on rows 0, 1, 2, 4 and 8 and the
       checkerboard elsewhere. It is written, slept and read back, then its inverse, at every
       corner.
     - ``retention`` row.
   * - 4
     - A SLEEP pulse high on one edge only has two meanings.
     - medium
     - Entry always completes at the edge after the one that sampled SLEEP high, and release is
       the first low sample after that.
     - The sequencer's Icarus testbench runs the one-edge pulse. On transistors, the start-up
       testbench (every corner) raises SLEEP for one edge after two writes, writes other words
       on the three edges that must be ignored, and reads both words back at the first served
       edge.

Third review
------------

The third review read the first cut as built and the plan for the drawn column. Its figures came
from the first cut's CI run and from hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 12
     - With its layout key the column is one flat subcircuit, so a preload or probe that names a
       node inside a cell instance (``xcol0.xc0.q``) finds no node in the extracted column.
     - high
     - Each cell's storage nodes are column nets (``q0`` to ``q15``, ``qb0`` to ``qb15``), and
       the layout labels them on every placed cell. Preloads and probes use only column nets.
     - ``tests/test_column_nodes.py`` checks every node that a testbench preloads or probes
       inside a column against the schematic column and the netlist that ``signoff extract``
       writes. Every macro testbench runs on sixteen extracted columns in CI.
   * - 13
     - Substrate taps on VGND would short VGND to VSS, in LVS (one extracted substrate node) and
       in silicon.
     - high
     - Every substrate tap of the array lands on a VSS line in Metal2 that runs along both edges
       of the column and is shared with the neighbour. VGND meets VSS only through the footer.
     - LVS of the column (``signoff run signoff/haspr_column.toml``, match). The sleep testbench
       on the extracted columns sees VGND rise to its sleep level.
   * - 14
     - The model would add the wordline path to the sense chain and take the split time twice.
     - high
     - The model's access is clock-to-pulse plus pulse-to-SAE plus resolve plus output, and the
       bitline develops for pulse-to-SAE less pulse-to-wordline (zero when the chain is the
       shorter). The model bench takes every term at each corner from its own block runs: the
       clock buffer, timing chain, decoder and wordline driver on sixteen extracted columns, the
       cell's read current, the sense amplifier's offset (40 samples) and its resolve time at
       the model's own split, the output stage, and the footer and array in sleep.
     - ``model_access`` row at the five corners (model bench in the CI run of 9f568f8: 1.46 to 2.35%); the model's tests
       with a chain shorter than the wordline path (``tests/test_model.py``).
   * - 15
     - A bitline contact left out of one cell is redrawn by its mirrored neighbour, and a long
       sense-chain stage only widens the split, so neither planted fault would be caught.
     - medium
     - The layout fault leaves out the shared bitline contacts of one mirrored pair (rows 0
       and 1). The sense chain is of minimum length, so the slip of leaving it at the editor's
       default length changes nothing, and the model-moving fault is another slip at the
       editor's default: the wordline driver's PMOS left at 0.15 um on one finger. The wordline
       then rises after SAE, and the model's read-fail flag is raised because its wordline
       delay comes from the control run.
     - The faults check of ``signoff/haspr_column.toml`` (LVS fails with the patch), and of
       ``signoff/haspr.toml``, where the patch fails ``model_flag``, the model-only run at sf
       (finding 26).
   * - 16
     - The sequencer's flow would run inside ``signoff run`` after the benches that need it.
     - high
     - The flow runs in the build (``make all`` makes ``seq-flow`` and ``seq-final-spice``), and
       ``seq_flow`` only reads the flow's reports and fails on a missing one. The routed netlist
       ran in every macro testbench in the CI run of 6ab4c9f, where the sleep testbench passed at
       every corner but retention and start-up stopped in the solver, so the testbenches keep
       the Yosys netlist (``signoff/pending``, three attempts in the note on the routed
       sequencer).
     - CI on a clean clone (the run of de2c2cf); ``sequencer_route`` and the two slack rows;
       ``tests/test_flowreport.py``.
   * - 17
     - The CPU budget understated retention, and the whole CI run could reach 60 to 75 minutes.
     - medium
     - read_mc reads one value each way (a third of its cycles) and hold settles over 4 ms
       (two thirds of its time). The PWL-driven testbenches were built but not kept, because they
       stopped after clock edges; every macro testbench keeps the host.
     - The CPU table and the CI wall time in the README.
   * - 18
     - The sense delay left the bitlines 1.1 V apart at SAE.
     - medium
     - Eight minimum inverters from the access pulse to SAE, and the read wordline falls as SAE
       fires (six on the schematic column, two more for the extracted bitline). The sense amplifier's offset is 15.5 to 17.9 mV sigma over the corners (40
       samples each, ``sa_offset`` testbench), so six sigma plus the mean is about 115 mV.
     - The access and read_mc testbenches print the split at SAE; ``read_mismatch`` and
       ``read_energy`` rows.
   * - 19
     - Start-up stopped at ss and fs while the macro's supply ramped under a powered host.
     - medium
     - The testbench keeps the host and runs at trtol 7 with TMAX 100 ps, which carried it
       through the ramp at every corner after three other attempts (PWL pins ramping with the
       macro's supply, a shunt, the host's supply ramping too) stopped at ss or ff. The write on
       the ignored edge m+1 that landed at fs is ignored since READY reaches the CE latch
       through a hold delay (the notes on start-up convergence and on start-up at fs).
     - ``startup`` row at the five corners; the start-up note.
   * - 20
     - A shared diffusion given wholly to one device leaves the other with no junction area,
       and the kit's wrapper then puts in its defaults.
     - low
     - Every device of the drawn column keeps its own source and drain areas.
     - ``tests/test_column_nodes.py`` fails on any extracted device with no source or drain
       area; ``bitline_capacitance`` row (module against the simulated extracted bitline).

Fourth review
-------------

The fourth review read the macro as landed, with its drawn column, model, sequencer flow and
faults. The findings entered here are those on CI time, the model, the start-up testbench, the
sense margin and offset, input hold and the crossings. The others (the drawn sense amplifier,
latch enables, the array's edge, cell area, the replica bitline, dummy cells and the wordline's
fall) are entered when their fixes are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 21
     - The sense margin was never run with mismatch where it is smallest. The only mismatch read
       was at ss, on a slice that split 25 to 30 mV more than the macro at sf.
     - high
     - The slice fired SAE late, because fifteen tails were a grounded capacitor, and its VDDP
       was not the cause (the note on the slice's late SAE). The slice now carries a lumped
       sense amplifier with fifteen tail devices, and splits 11 mV below the macro at sf and
       16 mV below it at ss. Its 40 samples at sf then split 207.8 mV on average with a sigma of
       34.8 mV, so a cell three sigma weak left 103 mV against the 120 mV of the offset. The
       chain went from 0.13 to 0.14 um, for 24 to 33 ps of access (the note on the sense margin
       at sf).
     - ``read_mismatch_sf`` (errors, 40 samples at sf) and the stretch row ``read_split_sf``
       (smallest split, at least 120 mV). After the change the 40 samples at sf split 204.2 to
       356.0 mV, 272.3 mV on average with a sigma of 33.5 mV, with every word correct
       (``signoff sim`` on 78eaf26).
   * - 22
     - The offset that sizes the sense chain came from ideal bitline sources and PWL sense
       enables on the schematic amplifier, and no row ran it.
     - medium
     - ``sa_offset`` now reads one extracted column from its own precharged bitlines, one
       bitline falling as in a read, with SAE and ISO from the timing block. At sf over 40
       samples the offset is 15.9 mV on average with a sigma of 16.6 mV in the CI run of
       fbc84e1, so the mean plus six sigma is 115.5 mV. The mean comes from the layout, where SAB couples 281 aF to its
       inverter's output and SAT 73 aF to the dummy's (the note on the sense offset on the
       extracted column). The drawn column is not changed here.
     - ``sense_offset_sigma`` (at most 18 mV, met) and ``sense_offset_mean`` (within 12 mV,
       pending at 15.9 mV until the sense amplifier is redrawn). signoff has no mean-plus-six-
       sigma statistic, so the two rows split the 120 mV between them.
   * - 25
     - The input hold race was unmeasured, and the access vectors could not see a late capture.
     - high
     - ``input_hold`` times each input class against two kit flip-flops on the same clock. On
       the old timing block the slack was 0.047 ns at tt and 0.038 ns at fs, because LE, with
       about 100 fF of line, fell 0.57 ns after the edge at fs. LE is now a NOR of LEB and the
       clock pin, and falls 0.16 ns after the edge. The slack is 0.24 to 0.48 ns at the five
       corners (the note on the input hold race). The access vectors walk one address bit at a
       time over an address checkerboard and read back every row that a late ADDR or WE could
       reach, which a word-level replay in the vector tests checks (the note on late captures).
     - ``input_hold_slack`` (at least 0.1 ns, every corner); the access row with the new
       vectors; setup and hold in the datasheet from ``make pin-timing``.
   * - 26
     - The model-moving fault was caught by the transistors, not by the model: ``model_read``
       added the transistors' wrong words to the model's flagged reads, and the fault reran the
       ten-minute model bench at five corners.
     - medium
     - A project row, ``model_flag``, on the model's own read-fail flag from the model-only run
       at sf, where the cell is weakest against the sense chain. No transistor read counts in it.
       The wordline-driver fault is aimed at that row. ``model_read`` keeps the transistors'
       wrong words.
     - The faults check, which caught the patch in the CI run of 9f568f8. By hand at sf
       (``signoff sim``): 0 reads flagged on the clean tree, 3 of 3 with the patch, where the wordline reaches half the supply 3.46 ns after the access
       pulse and SAE fires at 0.573 ns (the note on the model's bias).
   * - 27
     - The model was 4.5 to 5.9 percent fast at every corner.
     - low
     - The control run clocks the 41 host flip-flops' clock pins from the pin's buffer. The cell
       and sense runs carry sixteen columns behind the header and footer. The model's cell
       current is the weakest column's charge from the access pulse to SAE over the develop
       time, with the control run's wordline replayed.
     - ``model_access`` row at the five corners: 1.46 to 2.35 percent fast in the CI run of
       9f568f8 (the note on the model's bias).
   * - 30
     - Power-up straight into sleep was not tested.
     - medium
     - The start-up testbench sleeps straight after reset, before any access, wakes, writes
       three rows and reads them back, then takes its one-edge SLEEP pulse. The sleep is 200 ns,
       because every step of this testbench is held to 100 ps. VDDP falls to 0.85 V and holds
       there, so the periphery keeps its power-up state through the wake. A deeper collapse is
       covered only after an access, by the sleep and retention testbenches.
     - ``startup`` row at the five corners (CI run of 9f568f8, every word correct).
   * - 31
     - CI had no room left: 648 run-minutes and 107 minutes of wall time against a 120-minute
       stop.
     - high
     - Every macro testbench saves only what it reads. read_mc starts its clock at 4 ns with
       one reset edge and stops after its last word. The function testbench keeps the 36 edges
       of its row at trtol 3, from a preload. The model's fault reruns one model-only run. The
       retention testbench could not be cut (finding 35).
     - The CPU table, the peak memory and the CI wall time in the README, with the misses: the
       CI run of 9f568f8 took 86 minutes and about 565 run-minutes, against 45 and 330.
   * - 32
     - Records contradicted the build: the README said that every macro testbench simulated the
       routed sequencer, and the model's defaults came from a discarded run.
     - low
     - The README names the Yosys netlist in the macro testbenches. The model's defaults are
       written by ``python3 -m haspr.model_defaults`` from the tt model bench at commit ade1ee2,
       which the comment above them names.
     - ``tests/test_model_defaults.py``; the README and the note on the model's parameter file.
   * - 33
     - Crossings were partly run: hold, sleep and the read mismatch had not been run at the hot
       low-supply crossings.
     - low
     - ``make crossings`` also runs the hold margin (40 samples), the sleep testbench and
       read_mc (40 samples) at slow devices, 1.08 V and 85 C, and at fast devices, 1.08 V and
       85 C. Every figure met its row where the row applies: hold margin 287.5 mV at least
       (fast, hot), wake 42.42 ns at most, 0 wrong reads, and a split at SAE of 291.5 mV at
       least. The retention current was 447.7 nA at fast devices, 1.08 V and 85 C, recorded
       only, since its limit is set at tt. The passives-against-transistors crossing was not
       run, because ``--at`` cannot change the passives.
     - The crossings record in ``doc/``, outside CI.
   * - 35
     - The CI levers did not close the budget once the new work was counted.
     - high
     - The per-edge cost was profiled first (the note on the cost of one clock edge). The lever
       is the truncation tolerance, which the host's XSPICE program lowers for the whole
       circuit, but every change of the retention testbench's step history (trtol 7, PWL pins,
       a 62-edge program) stopped at ss in a read after a wake, so retention keeps its 77 edges
       at trtol 3. New rows that need one corner run at it (``model_flag`` at sf).
     - The CPU table in the README, which gives the runs over the cap.
   * - 36
     - A PWL-driven sleep testbench would repeat a trial that had failed.
     - high
     - Every sleeping testbench keeps its host and accesses the macro before its first sleep.
       The PWL-driven retention runs were measured before any saving was counted: at ss they
       stopped after the first wake at trtol 7 and at trtol 3, and at ff the trtol 3 run was
       stopped unfinished after 25.7 minutes, so they were not kept. The power-up-into-sleep case
       runs in the start-up testbench, with its host.
     - ``wake``, ``retention_current`` and ``startup`` rows; the note on the cost of one clock
       edge.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 37
     - The read energy named neither its data nor its DOUT load.
     - low
     - Datasheet and README name both, and that changing DIN and heavier loads cost more.
     - ``read_energy`` row (energy testbench, tt), whose data and load the documents name.
