* ---------------------------------------------------------------------------
* rc_ac.sp  RC low-pass in AC, raw files for the reader tests
* ---------------------------------------------------------------------------
.option seed=1

Vin in  0   dc 0 ac 1
R1  in  out 10k
C1  out 0   1n

.control
set num_threads=1
ac dec 50 10 100meg
write rc_ac.raw frequency v(out) i(vin)
set filetype=ascii
write rc_ac_ascii.raw frequency v(out) i(vin)
.endc
.end
