#!/bin/sh
# rebuilds every raw file in this folder
set -e
cd "$(dirname "$0")"
ngspice -b rc.sp > /dev/null

# broken files for the reader error tests
: > empty.raw
head -c 2000 rc_tran.raw > truncated.raw
printf 'Transient results\n0.0 1.0 2.0\n1e-3 1.1 x\n' > garbage.raw
