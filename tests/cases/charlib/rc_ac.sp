* RC low-pass for the raw-file reader (tests/test_charlib_adapter.py): R = 1 kOhm, C = 1 nF,
* corner frequency 1 / (2 pi R C) = 159.155 kHz; |v(out)| = 1 / sqrt(1 + (f / fc)^2) for 1 V AC in.
.options filetype=binary
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1n
.ac dec 10 1k 10meg
.end
