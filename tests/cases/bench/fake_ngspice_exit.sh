#!/bin/sh
# Stands in for an ngspice that fails at once.
echo "Error: no such simulator" >&2
exit 1
