#!/bin/sh
# Stands in for an ngspice that reports a singular matrix on stdout and still exits 0.
echo "Warning: singular matrix:  check node out"
echo "vout                =  2.500000e-01"
