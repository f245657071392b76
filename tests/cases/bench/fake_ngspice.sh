#!/bin/sh
# Stands in for ngspice -b: needs its deck and a one-thread .spiceinit, prints one value and writes waves.txt.
[ "$1" = "-b" ] && [ -f "$2" ] || { echo "usage: fake_ngspice.sh -b deck" >&2; exit 2; }
grep -qx "set num_threads=1" .spiceinit || { echo "no one-thread .spiceinit here" >&2; exit 3; }
echo "vout                =  2.500000e-01"
echo "time v(out)" > waves.txt
