import os
import re
import sys

# the wire loads stand for wiring that the drawn macro's extraction holds itself, so the netlist
# that its layout is compared with leaves them out
WIRES = "tap_analog_wires"


def strip(text, source_dir, out_dir):
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", WIRES]:
            inside = True
        if inside:
            inside = words[:1] != [".ends"]
            continue
        if words and words[0].lower().startswith("x") and words[-1] == WIRES:
            continue
        include = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if include:
            target = os.path.join(source_dir, include.group(1))
            line = f".include {os.path.relpath(target, out_dir)}"
        lines.append(line)
    if inside:
        raise ValueError(f"{WIRES} has no .ends")
    return "\n".join(lines) + "\n"


def main(argv):
    source, out = argv
    with open(source) as handle:
        text = handle.read()
    if WIRES not in text:
        print(f"lvs_schematic: {source} holds no {WIRES}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(f"* written by layout/lvs_schematic.py from {source}\n")
        handle.write(strip(text, os.path.dirname(source), os.path.dirname(out)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
