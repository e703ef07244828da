wrdata format sample from an RC step
* ------------------------------------------------------------------------------
* wrdata_rc.sp  RC step written out by wrdata for the reader test
* ------------------------------------------------------------------------------
v1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 8n
wrdata wrdata_rc.txt v(a) v(b)
.endc
.end
