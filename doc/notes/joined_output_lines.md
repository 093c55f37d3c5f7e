# Figure lines joined to log lines

## What was seen

In a run of the dj bench by hand at tt (`signoff sim signoff/dll.toml dj --corner tt`, commit 98cdcde) the
figure line `null_error_3g_s03_ps = 0.280195` came out with a log line of another sample's thread on the
same line. That figure gates no row, so the run passed, but a row's figure on such a line would not be read.

## Cause

Python's `print` writes a line's text and its newline in two calls. The dj bench prints each sample's
figures as the sample ends while the threads of other samples write their log lines, and one of them wrote
between the two calls. Every bench that runs ngspice in threads had the same hazard, on standard output
and on standard error alike, since signoff reads both streams from one log.

## Fix

Every figure, progress and log line of the benches now goes through one function of the spice module,
`say`, which writes the whole line in one call under a lock and flushes it. A test writes lines from six
threads into a stream that yields inside every write and finds each line whole, and it fails without the
lock. The model and rail detector benches ran by hand at tt after the change with every row as before.
