RC low-pass written by the batch-mode raw writer
* Run by the raw_cases fixture of tests/conftest.py as: ngspice -b -r rc_batch.raw rc_batch.sp
* Same circuit as rc.sp. Batch mode streams each analysis to the file and pads No. Points with spaces.

vin in 0 dc 0 pwl(0 0 1u 0 1.01u 1) ac 1
r1 in out 1k
c1 out 0 1n

.tran 20n 6u 0 20n
.ac dec 10 1k 100meg

.control
set num_threads=1
.endc
.end
