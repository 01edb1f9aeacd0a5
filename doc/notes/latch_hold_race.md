# Input latch hold race against the host flops

The first function run at tt (`signoff sim signoff/haspr.toml function --corner tt_1p20V_25C`, schematic) (sixteen back-to-back writes, then reads) gave 80 wrong bits in
21 reads. Every wrong bit read 1 where it should have read 0, and each wrong word was the OR of
the word written and the word written in the next cycle.

Probing the latch enables showed the cause. The host flops launch the next cycle's DIN 0.29 ns
after the rising edge at the pin, while LEB reached half supply 0.25 ns after the edge and LE
fell 0.34 ns after it. A rising DIN drives the NAND output low, which the NMOS half of the pass
gate still passed, so the write drivers switched to the next word's data inside the write pulse.
A falling DIN needs the PMOS half, which had already closed, so the race only ever set bits.

Fix:

- Two long-channel inverters (L 0.4 um) sit between the input NAND and the pass gate in every
  input latch, delaying the data about 0.3 ns. The setup time grows by the same amount, against a
  10 ns low phase.
- The clock input inverter of the timing block was doubled, so LEB rises sooner.

The same probing showed the access pulse at 0.72 ns instead of the intended 2 ns, and the
sense delay at 0.33 ns. The pulse-width chain now uses L 0.45 um and the sense and write chains
L 0.35 um.
