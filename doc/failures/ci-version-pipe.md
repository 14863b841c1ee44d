# CI stopped at Icarus Verilog's version line

## What was seen

The first `.ci/run` with the real-number model, on a clean clone of commit 52cc317, stopped after
printing Icarus Verilog's version, with exit 141 and no tests run.

## Cause

The script printed the version with `iverilog -V 2>&1 | head -n 1` under `set -o pipefail`.
`head` closes the pipe after one line, `iverilog` then dies of SIGPIPE while writing the rest, and
pipefail turns its exit into the pipeline's.

## Fix

The script keeps the first line with `sed -n 1p`, which reads the whole output. The next
`.ci/run`, on commit 2361a20, passed.
