# Extracted coupling across the feedback capacitor

import os
import re
import sys

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
if not os.path.exists(path):
    sys.exit(f"coupling: no netlist at {path}")

# sum the extracted capacitors between out and vn of the preamplifier
total = 0.0
inside = False
with open(path) as netlist:
    for line in netlist:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "preamp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            if {words[1], words[2]} == {"out", "vn"}:
                value = re.match(r"[0-9.eE+-]+", words[3]).group(0)
                total += float(value)

print(f"cf_wire_ff = {total * 1e15:.3f}")
