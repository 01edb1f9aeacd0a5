# Output driver of the drawn column

The script as first drawn put the output driver 2.1 um below the output latch's VSS rail, while the latch reaches 2.9 um down to the copies of OLE and OLEB. The two blocks overlapped. The kit's deck (`signoff run signoff/haspr_column.toml --only drc`) reported 37 errors in twelve rules, most of them around the driver: Gat.a, Gat.f, Act.c and Cnt.f where a latch gate crossed the driver's pMOS, and LU.a because the driver's N-well had no tap.

With the driver moved clear, extraction (`signoff extract signoff/haspr_column.toml`) found one nMOS and one pMOS more than the schematic. The driver's two fingers each side had their DOUT contacts in two Metal1 columns, one each side of the shared supply, and nothing joined the columns. Magic saw two half-width drivers on different nets instead of one driver of two fingers.

Fix:

- Every block is drawn from an origin in one table, and each gap is a line or poly spacing. The driver starts below a VDD rail whose tap serves the latch and the driver, which share one N-well.
- The two DOUT columns meet in Metal2 under the driver's VSS rail. A join across the middle would have crossed the OLN via on the gate contact.
- The gate contact between the fingers had left 0.04 um notches in the poly (Gat.b), so the poly between the fingers is filled.
