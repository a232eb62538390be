| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 16 Gb/s, transistors, every corner | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| energy per bit of TX, RX, clocking and termination, transistors | at most 1.5 | 0.3399 | pJ/bit | tt | 0.3399 | 0.3399 | met on the schematic |
| inner eye height at the slicer after the DFE, 1e-12 estimate (model) | at least 60 | 128.8 | mV | ss | 128.8 | 159.9 | met on the schematic |
| stretch: inner eye width, 1e-12 estimate (model) | at least 0.38 | 0.59 | UI | ss | 0.59 | 0.648 | met on the schematic (stretch) |
| stretch: bring-up from reset to trained, logic on the model | at most 20000 | 20344 | UI | ff | 18288 | 20344 | missed on the schematic (stretch) |
| StrongARM resolves +-10 mV to full swing, slow corner, 125 C | at most 50 | 33.353 | ps | ss | 33.353 | 33.353 | met on the schematic |
| divider quadrature error, slow corner, fixed-seed mismatch | at most 2.5 | 4.21 | ps | ss | 4.21 | 4.21 | missed on the schematic |
| worst setup slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| largest VREF ladder step, slow corner at -40 C and 0.665 V | at most 6 | 3.14 | mV | ss temp=-40 vdd=0.665 vddq=0.665 | 3.14 | 3.14 | met on the schematic |
