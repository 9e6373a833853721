# Raw-file cases

The raw-file reader tests in `tests/test_measure_raw.py` read ngspice raw files that the decks here make at
test time, in a scratch folder (the `raw_cases` fixture in `tests/conftest.py`). Truncated and garbled copies
are cut from them in the tests.

| deck | command | files made |
| --- | --- | --- |
| `rc.sp` | `ngspice -b rc.sp` | `rc_bin.raw` (binary) and `rc_ascii.raw` (ascii), each a transient plot then an AC plot |
| `rc_batch.sp` | `ngspice -b -r rc_batch.raw rc_batch.sp` | `rc_batch.raw` from the batch-mode writer, an AC plot then a transient plot |
