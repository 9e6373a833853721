RC low-pass step and AC response for the raw-file reader tests
* Run by the raw_cases fixture of tests/conftest.py as: ngspice -b rc.sp
* R = 1 kohm and C = 1 nF give tau = 1 us. The input ramps from 0 to 1 V between 1 us and 1.01 us.

vin in 0 dc 0 pwl(0 0 1u 0 1.01u 1) ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
tran 20n 6u 0 20n
ac dec 10 1k 100meg
set filetype=binary
write rc_bin.raw tran1.all ac1.all
set filetype=ascii
write rc_ascii.raw tran1.all ac1.all
.endc
.end
