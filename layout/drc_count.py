#=====================================================================
# drc_count.py  DRC markers of KLayout reports, by rule
#=====================================================================
# usage: python3 layout/drc_count.py REPORT.lyrdb ...   (exit 1 on any marker)

import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

total = 0
for path in sys.argv[1:]:
    root = ElementTree.parse(path).getroot()
    if root.find("items") is None:
        sys.exit(f"{path}: no DRC report")
    rules = Counter(item.findtext("category", "").strip("'\"") for item in root.iterfind("items/item"))
    total += sum(rules.values())
    found = ", ".join(f"{rule} {count}" for rule, count in sorted(rules.items())) or "clean"
    print(f"{path}: {found}")
print(f"drc_errors = {total}")
sys.exit(1 if total else 0)
