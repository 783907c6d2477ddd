#!/usr/bin/env python3
"""Godwit-clock logic godwit_ctrl: run-time copy of the asap7 technology LEF with V1 cut rules
   flow/tech_lef.py PLATFORM_LEF OUT_LEF"""
import re
import sys

# V1 cut class and spacing table (PRL 0): 27 nm between cuts that do not overlap, 18 nm where they
# do. The deck asks 23..30 nm corner to corner by M2 end cap (V1.S.2..S.4); 30 nm blocks pin
# access beside the rails' V1 (1472 violations), 27 nm routes clean.
# One line each: the LEF58 reader's names run to the next blank, a newline included.
V1_RULES = (' PROPERTY LEF58_CUTCLASS "CUTCLASS V1 WIDTH 0.018 ;" ;\n'
            ' PROPERTY LEF58_SPACINGTABLE "SPACINGTABLE DEFAULT 0.018 PRL 0.0 '
            'CUTCLASS V1 V1 0.027 0.018 ;" ;\n')


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: flow/tech_lef.py PLATFORM_LEF OUT_LEF")
    with open(sys.argv[1]) as f:
        text = f.read()
    block = re.compile(r"^(LAYER V1\n(?:(?!END V1\n).*\n)*?)(END V1\n)", re.M)
    m = block.search(text)
    if not m or "LEF58" in m.group(1):
        sys.exit("tech_lef: no plain LAYER V1 block in %s" % sys.argv[1])
    with open(sys.argv[2], "w") as f:
        f.write(text[:m.start(2)] + V1_RULES + text[m.start(2):])


if __name__ == "__main__":
    main()
