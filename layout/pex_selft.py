#=====================================================================
# pex_selft.py  extracted core with the npn13G2 selft = 0 restored
#=====================================================================
# usage: python3 layout/pex_selft.py MAGIC.spice OUT.spice
# Magic's netlist gives each npn13G2 only nx, so the kit's default selft = 1
# comes back: self-heating stalls the core at ff 125 C. The schematic's
# selft = 0 is put on every npn13G2 line; nothing else changes.

import re
import sys

source, target = sys.argv[1:3]
text = open(source).read()
if not text.startswith("* core, extracted by"):
    sys.exit(f"{source}: not an extraction of the core")

lines, count = [], 0
for line in text.splitlines():
    if re.match(r"^X\S*\s+(\S+\s+){4}npn13g2\b", line, re.I) and "selft" not in line.lower():
        line, count = line + " selft=0", count + 1
    lines.append(line)
if count == 0:
    sys.exit(f"{source}: no npn13G2 found")

lines[0] = "* core, extracted by Magic through signoff, with selft=0 on every npn13G2"
open(target, "w").write("\n".join(lines) + "\n")
print(f"{target}: {count} npn13G2 with selft=0")
