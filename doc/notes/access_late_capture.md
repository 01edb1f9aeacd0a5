# Access vectors: a late input capture could not show

## Symptom

The access testbench preloaded a checkerboard by row (0xAAAA on even rows, 0x5555 on odd), so
rows two apart, and every pair of rows that differ only in ADDR1, ADDR2 or ADDR3, held the same
word. Each write was read straight back from the same address, and no row was read twice. A
latch that captured the next op's ADDR, WE or DIN late could therefore write into a row that
held the same word already, or into a row never read again. For example the read of row 0 was
followed by the write of row 15, and a late WE there would have stored 0x0000 in row 0 unseen.

## Cause

The program was built for access time and toggling DOUT, with no model of a late capture behind
it.

## Fix

- The preload is a checkerboard over the address bits (0xAAAA where the address has an even
  number of ones), so every row one address bit from another holds the other word.
- The program writes the inverse into rows 1, 0, 2, 6 and 14, each one address bit from the
  last, so a late ADDR can hit only the next row, which is written next anyway. The row it should
  have written keeps its old word.
- The reads go back down the walk (14, 6, 2, 0, 1), so every DOUT bit still toggles on every read.
- Row 0 is written again with the word it holds, right after the read of row 1. A read that a
  late WE turns into a write leaves 0x5555 or 0x0000 in row 1, and the last read finds it.
- A word-level model in the vector tests replays the program with every late capture of ADDR
  (any mix of the two addresses' bits), WE and DIN on every op, and finds none that changes the
  memory without a read seeing it. The same model finds the row 0 case above in the old program.

The program has 18 edges (14 before) and stops at 376 ns. Each column writes and reads both
values.

## Runs

`signoff sim signoff/haspr.toml access --corner C -j 1` on 9af784e (schematic periphery,
sixteen extracted columns), two runs at a time with one thread each:

| Corner | Errors | Access (ns) | Split at SAE, column 0 (mV) | SAE (ns) | Wall (min) |
|---|---|---|---|---|---|
| tt_1p20V_25C | 0 | 1.349 | 357.9 | 0.773 | 9 |
| ss_1p08V_m20C | 0 | 2.257 | 320.9 | 1.257 | 10 |
| sf_1p08V_m20C | 0 | 1.735 | 223.0 | 0.968 | 9 |
| ff_1p32V_85C | 0 | 0.936 | 375.9 | 0.554 | 9 |
| fs_1p08V_85C | 0 | 1.747 | 386.1 | 1.020 | 9 |

Every read was correct at every corner and no run stopped early. The old program took 9 minutes
at sf on the same machine load, so the four extra edges cost no time that we could measure.
