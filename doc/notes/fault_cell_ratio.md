# Planted cell fault: the slip first chosen is not caught

The planted circuit fault was to draw the cell's pull-down at the access device's width, so
that read_snm catches it. The read butterfly on a patched copy (`signoff sim
signoff/haspr.toml snm` at the five corners, schematic cell) showed that it is not caught:

| Slip | Pull-down (um) | Access (um) | Lowest read SNM | Caught |
|---|---|---|---|---|
| none | 0.42 | 0.20 | 195.5 mV at fs | |
| pull-down at the access width | 0.20 | 0.20 | 161.9 mV at fs | no |
| pull-down at the pull-up width | 0.15 | 0.20 | 163.0 mV at fs | no |
| access at the pull-down width | 0.42 | 0.42 | 147.6 mV at fs | no |
| the two widths exchanged | 0.20 | 0.42 | 108.9 mV at ff | yes, at ff and fs |

The cell keeps more than 140 mV even at a cell ratio of 1, because the narrow access device is
weak at these widths. The planted fault is therefore the exchanged widths
(`tests/faults/cell_widths_exchanged.patch`), a slip of entering each size on the other device.
