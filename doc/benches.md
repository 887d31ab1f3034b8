# zanrailsar: benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the corners its rows
name (`signoff sim signoff/zanrailsar.toml BENCH --corner C` runs one). Each deck sets
`num_threads=1`. Benches that hold the preamp or the latch simulate them extracted from
`make layout`; every other block is its schematic. The times are one thread each, read from the
run folders of `signoff run signoff/zanrailsar.toml` in the work tree on 2026-12-25 (from each
run's deck to the last line of its log), with the 8-core machine fully loaded.

| bench | purpose | rows | corners | runs | core-minutes |
|---|---|---|---|---|---|
@@TABLE@@

The sum is @@SUM@@ core-minutes for the converter configuration; signoff/comparator.toml adds
@@CMP@@ (DRC, LVS, extraction and the comparator bench at three corners). On 8 cores the whole
run took @@WALL@@ minutes, set by the power bench, which starts about 5 minutes in and runs alone
for the rest. On 2 cores the sum alone would take about @@TWO@@ minutes, inside CI's 120.

Measurements that the project writes (`benches/dc8.py`, `benches/wake.py`) have unit tests in
`tests/` (`make unit`).
