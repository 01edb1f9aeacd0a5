# read_mc: slice clock edge faster than in the macro testbenches

## Symptom

The first cut of the read_mc testbench fired SAE 0.956 ns after the CLK pin crossed half the supply, against 0.985 ns in the whole macro reading the same rows at tt_1p20V_25C. The wordline enable was already 37 ps early, while every later stage (wordline rise, sense chain, output latch) took the same time as in the macro to within 7 ps. The slice was therefore 3% fast on the SAE time, and 6% fast on the time to a 100 mV bitline split.

## Cause

The error came from the testbench, not from the slice. In the macro testbenches the host's sg13g2_buf_8 clocks 41 kit flip-flops (16 DIN, 16 DOUT loads and 9 control pins) besides the macro. The slice testbench keeps only the 10 flip-flops whose pins the slice has, so the clock net carried about 110 fF less. The 20 to 80% edge at the macro pin was 36 ps instead of 103 ps, and the macro's own clock buffer switched earlier on the faster edge.

## Fix

A capacitor on the host clock net stands for the clock pins of the 31 flip-flops that were left out. The sg13g2_dfrbpq_1 clock pin takes 3.56 fF over a full swing at ss (3.75 fF at tt), measured as the gate charge of one kit flip-flop, so 31 pins come to 110 fF. With it the edge is 94 ps and the slice fires SAE within 1 ps of the macro at tt.

All figures here come from `signoff sim` runs of the access and read_mc testbenches on the schematic.
