# Trim over offsets on the model

Made by `make trimsweep` (`tclsh scripts/trimsweep.tcl`) on 2026-12-21 08:37 UTC, in 214 s: the trim logic through d_cosim around the Verilog-A model with the logic bench's fixed typical parameters in the 10 MHz mode, one trim for each offset (the model's vos) from -130.0 to 130.0 mV in steps of 0.25 mV. Generated file; failures are recorded, not dropped.

The sweep's figures are these.

| figure | value |
|---|---|
| offsets trimmed | 1041 |
| failed (code, done's time or no result) | 0 |
| ties, within 0.01 step of a boundary, either code right | 2 |
| code step, 2 rf iu | 3.08 mV |
| DAC reach, 63 rf iu | 97.0 mV |
| largest residual inside the reach | 3.039 mV |
| done after release | 1.3532 to 1.3532 us |

The failed offsets and the ties are listed below.

| offset mV | expected code | code | residual mV | done us | result |
|---|---|---|---|---|---|
| -38.50 | 19 | 18 | 3.0391 | 1.3532 | tie |
| 38.50 | 43 | 44 | 0.0008 | 1.3532 | tie |
