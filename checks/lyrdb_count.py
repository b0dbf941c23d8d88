#!/usr/bin/env python3
"""Count the items per rule in a KLayout report database (.lyrdb).
Prints "KLAYOUT_RULE <n> <rule>" lines and "KLAYOUT_TOTAL <n>"; exit 1 if any item."""
import sys
import xml.etree.ElementTree as ET
from collections import Counter

root = ET.parse(sys.argv[1]).getroot()
counts = Counter(it.findtext("category", "").strip("'\"") for it in root.iter("item"))
for rule, n in sorted(counts.items()):
    print(f"KLAYOUT_RULE {n} {rule}")
total = sum(counts.values())
print(f"KLAYOUT_TOTAL {total}")
sys.exit(1 if total else 0)
