# Abutment of the drawn column

The column is meant to be placed side by side at its 4.5 um pitch, translated or mirrored. A single column passed the kit's deck, but three columns placed side by side (the second translated, the third mirrored) gave 98 errors in the same deck, run by hand with KLayout on the combined GDS:

| Rule | Count | Cause |
|---|---|---|
| V1.b | 26 | VSS vias 0.15 um in from each edge, 0.10 um from the neighbour's |
| M1.b | 40 | wordline contact pads stopping 0.06 um short of the edge, leaving a notch under the strap |
| Cnt.b | 30 | substrate tap contacts 0.07 um from the edge, 0.14 um from the neighbour's |
| Gat.b | 2 | the write driver's data gate ending 0.015 um from the edge |

Fix:

- The VSS vias and the edge Metal2 lines are centred on the edge, so that neighbours share them. The drawn shapes reach 0.145 um past the pitch on each side, so the cell's bounding box (and signoff's area figure) is 4.79 um wide while the pitch stays 4.5 um.
- The wordline pads run out to the edge, and the tap contacts sit 0.09 um in.
- The write driver's stacks moved 0.075 um inwards, so that the data gate's end cap stops 0.09 um from the edge.

The same three-column check then reported no errors.
