#!/usr/bin/env python3
"""Write the d_cosim instance of cosim_check.sp in the port order of vlnggen's headers.

usage: cosim_nodes.py OBJ_DIR OUTPUT
"""
import re
import sys
from pathlib import Path

PORT = re.compile(r"^VL_DATA\((\d*),\s*(\w+),\s*(\d+),\s*(\d+)\)\s*$", re.M)


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width)]


# deck nodes of every port, bit 0 first
INPUTS = {"din": ["dc0", "dc1", "dc2", "dc3", "dc4", "dc5", "dckr", "dq", "drst", "dfref", "dckv8"]}
OUTPUTS = {"code": bus("code", 9), "fine": bus("fine", 14), "prop": bus("prop", 7), "pb": ["pb"],
           "band": bus("band", 7), "dco_en": ["dco_en"], "out_en": ["out_en"], "lor": ["lor"],
           "locked": ["locked"]}


def nodes(header, ports):
    found = PORT.findall(header.read_text())
    names = [name for _, name, _, _ in found]
    if sorted(names) != sorted(ports):
        sys.exit(f"cosim_nodes: {header} lists ports {names}, the deck has {sorted(ports)}")
    result = []
    for _, name, msb, lsb in found:
        msb, lsb = int(msb), int(lsb)
        if lsb != 0 or msb + 1 != len(ports[name]):
            sys.exit(f"cosim_nodes: {name}[{msb}:{lsb}] in {header} does not match its {len(ports[name])} deck nodes")
        result += reversed(ports[name])
    return result


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    obj_dir, output = Path(sys.argv[1]), Path(sys.argv[2])
    inputs = nodes(obj_dir / "inputs.h", INPUTS)
    outputs = nodes(obj_dir / "outputs.h", OUTPUTS)

    lines = ["* sesdtc_cosim in the port order of inputs.h and outputs.h", f"alogic [{' '.join(inputs)}]"]
    for start in range(0, len(outputs), 12):
        opening = "[" if start == 0 else ""
        closing = "] logic" if start + 12 >= len(outputs) else ""
        lines.append(f"+ {opening}{' '.join(outputs[start:start + 12])}{closing}")
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
