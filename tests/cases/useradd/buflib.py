#!/usr/bin/env python3
"""The buffer function of the ixslice Liberty, on or off (the ctrl_drv keep test of views/userblk.mk).

  buflib.py strip   IN.lib OUT.lib   drop `function` from every plain buffer cell
  buflib.py restore IN.lib OUT.lib CELL...   give these single-input cells `function : "<input>"`
  buflib.py list    IN.lib           print "<cell> buffer|nofunc" for each single-input,
                                     single-output cell (nofunc: no function, e.g. pulsegen)

A plain buffer is what OpenSTA's LibertyCell::isBuffer() calls one: exactly one input and one
output pin (pg_pins aside) and the output's function is the input itself. OpenROAD's
remove_buffers (ORFS global place, RSZ-0026) and repair_timing's unbuffer move delete such
instances; dont_use does not protect them. Without the function the cell is no buffer to them
(its timing arcs stay). `strip` writes what views/mklib.py writes with the rule proposed in
issue 12 (no function on a single-input cell whose output is that input); `restore` is the
damaged copy (the protection taken away from the named cells). Prints the cells it changed;
exit 1 if none (a restore also if a named cell is not a single-input cell without function).
"""
import re
import sys


def cells(text):
    """(start, end, name) of every top-level cell group."""
    out = []
    for m in re.finditer(r"^  cell \((\w+)\) \{", text, re.M):
        depth, i = 0, m.end() - 1
        while True:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        out.append((m.start(), i + 1, m.group(1)))
    return out


def pins(body):
    """[(name, direction, function or None, span of its line or None, where to insert one)] per signal pin."""
    out = []
    for m in re.finditer(r"^    pin \((\w+)\) \{\n", body, re.M):
        end = body.index("\n    }", m.end())
        blk = body[m.end():end]
        d = re.search(r"^      direction : (\w+);", blk, re.M)
        f = re.search(r'^      function : "([^"]*)";\n', blk, re.M)
        span = (m.end() + f.start(), m.end() + f.end()) if f else None
        # where views/mklib.py writes a function: before max_capacitance (after the pin's head lines)
        c = re.search(r"^      max_capacitance :", blk, re.M)
        at = m.end() + (c.start() if c else (d.end() + 1 if d else 0))
        out.append((m.group(1), d.group(1) if d else None, f.group(1) if f else None, span, at))
    return out


def main():
    mode, src = sys.argv[1], sys.argv[2]
    text = open(src).read()
    edits, found = [], []
    for s, e, name in cells(text):
        body = text[s:e]
        ps = pins(body)
        ins = [p for p in ps if p[1] == "input"]
        outs = [p for p in ps if p[1] == "output"]
        if len(ins) != 1 or len(outs) != 1 or len(ps) != 2:
            continue
        fn = outs[0][2]
        if fn is not None and fn != ins[0][0]:
            continue
        if mode == "restore" and name not in sys.argv[4:]:
            continue
        found.append(f"{name} {'buffer' if fn else 'nofunc'}")
        if mode == "strip" and fn is not None:
            a, b = outs[0][3]
            edits.append((s + a, s + b, ""))
        elif mode == "restore" and fn is None:
            at = s + outs[0][4]
            edits.append((at, at, f'      function : "{ins[0][0]}";\n'))
    if mode == "list":
        print("\n".join(found))
        return 0
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    open(sys.argv[3], "w").write(text)
    print(f"buflib {mode}: {len(edits)} cells changed ({', '.join(found) or 'no buffer cells'})")
    if mode == "restore" and len(edits) != len(sys.argv[4:]):
        return 1
    return 0 if edits else 1


if __name__ == "__main__":
    sys.exit(main())
