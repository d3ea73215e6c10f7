* ---------------------------------------------------------------------------
* rc_tran.sp  RC low-pass step, raw files for the reader tests
* ---------------------------------------------------------------------------
.option seed=1

* 10 ns rise, 10 us time constant
Vin in  0   pwl(0 0 10n 1)
R1  in  out 10k
C1  out 0   1n

.control
set num_threads=1
tran 20n 50u 0 20n
write rc_tran.raw time v(out) i(vin)
set filetype=ascii
write rc_tran_ascii.raw time v(out) i(vin)
.endc
.end
