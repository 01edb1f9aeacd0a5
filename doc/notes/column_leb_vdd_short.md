# LEB shorted to VDD in the drawn column

The first extraction of the wired column (`signoff extract signoff/haspr_column.toml`) stopped with "the ports LEB and VDD are shorted".

The VDD via stack on the first latch row's VDD rail and the Via1 at the top of the LEB copy run were both at x = 1.64 um. The stack's Metal2 is 0.69 um long, for the Metal2 area rule, and it reached 0.065 um into the Via1's Metal2 on the LEB line below.

Fix: the LEB run moved to x = 3.20 um, where the second latch row has no other Metal2. The next extraction matched the schematic.
