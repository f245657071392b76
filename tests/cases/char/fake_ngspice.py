#!/usr/bin/env python3
"""Stands in for ngspice -p in the characteriser's bad-input tests.

The mode is the script's own name: fake_ngspice_garbled answers every edge
with a word that is no number, and fake_ngspice_shrinking gives delays that
fall as the load grows.
"""
import os
import sys

mode = os.path.basename(sys.argv[0]).removeprefix("fake_ngspice_").removesuffix(".py")
load = 1.0
input_high = False

for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "alterparam" and words[1].startswith("cload="):
        load = float(words[1].split("=")[1].rstrip("f"))
    if words[0] == "alterparam" and words[1].startswith("a_to="):
        input_high = float(words[1].split("=")[1]) > 0
    if words[0] != "echo":
        continue
    if words[1].startswith("ALROW-MARK"):
        print(" ".join(words[1:]), flush=True)
    elif words[1:3] == ["ALROW", "leak"]:
        print("ALROW leak 1e-12", flush=True)
    elif words[1:3] == ["ALROW", "edge"]:
        if mode == "garbled":
            print("ALROW edge 1e-9 2e-9 garbled 4e-9 -1e-15 1e-15 0.25", flush=True)
        else:
            delay = 1e-9 / load
            end = 0.0 if input_high else 0.5
            print(f"ALROW edge 1e-9 {1e-9 + delay} {1e-9 + delay} {1e-9 + 2 * delay} -1e-15 1e-15 {end}", flush=True)
