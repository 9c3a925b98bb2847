rc: a small deck whose raw files the reader's tests read (written by the tests, not committed)
V1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1n 20n
set filetype=binary
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)
.endc
.end
