* TRIM CODE
* Bit i of the parameter code, as a level for the trim buffers.
vt0 tin0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vt1 tin1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 tin2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 tin3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 tin4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 tin5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
