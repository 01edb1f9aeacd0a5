# Clock line copies in the drawn latches

The DIN latch and the output latch contact the pMOS halves of their clocked gates on lines above the row and the nMOS halves on copies of those lines below it. As first drawn, nothing joined a copy to its line, so four gates would have floated, and LE, LEB, OLE and OLEB would each have been a port in two labelled pieces.

A Via1 on each line was also impossible. The lines were 0.16 um high at 0.34 um pitch, and a Via1 needs 0.21 um of Metal1, which would have left 0.155 um to the next line.

Fix:

- Every line that takes a via is 0.21 um high, with 0.18 um to the next.
- Each copy is joined to its line by a Metal2 run across the row (LE at x = 1.10 um, LEB at 3.20 um, OLE at 1.10 um, OLEB at 3.40 um).

LVS of the column (`signoff run signoff/haspr_column.toml --only lvs`, extracted layout) matches with the runs in place.
