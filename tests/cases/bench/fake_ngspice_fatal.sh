#!/bin/sh
# Stands in for an ngspice that gives up on a transient on stderr and still exits 0.
echo "vout                =  2.500000e-01"
echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"out\"" >&2
