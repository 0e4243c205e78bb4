#!/usr/bin/env python3
"""Single-device faults for the self-test coverage run (make coverage): rewrite one device of a netlist.

    inject_fault.py NETLIST DEVICE KIND      rewrite NETLIST in place
    inject_fault.py --list NETLIST SUBCKT... print every fault of the devices in those subcircuits

A device is a kit MOS (X... d g s b sky130_fd_pr__?fet_...) or a kit MIM (X... c0 c1 sky130_fd_pr__cap_mim...),
named SUBCKT/NAME. Kinds (MOS): d_open, s_open (the terminal on its own node, 1 Gohm back to its net), g_open
(the gate on its own node, 1 Gohm to the device's bulk: the device off), ds_short (1 ohm drain to source);
(MIM): open (the second plate on its own node, 1 Gohm back), short (1 ohm across). A device or kind that is not
there, or a netlist that cannot be read, is an error (exit 1): a fault that was not injected is never run.
"""
import re
import sys

R_OPEN = "1e9"
R_SHORT = "1"
MOS_KINDS = ("d_open", "g_open", "s_open", "ds_short")
CAP_KINDS = ("open", "short")


class FaultError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with '+' continuations joined; yields (first_index, last_index, joined_text)."""
    lines = text.split("\n")
    out, i = [], 0
    while i < len(lines):
        j = i
        joined = lines[i]
        while j + 1 < len(lines) and lines[j + 1].startswith("+"):
            j += 1
            joined += " " + lines[j][1:]
        out.append((i, j, joined))
        i = j + 1
    return lines, out


def devices(text):
    """{SUBCKT/NAME: (kind, nodes, first, last)} for the kit MOS and MIM devices of every subcircuit."""
    _, logical = logical_lines(text)
    found, sub = {}, None
    for first, last, line in logical:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            sub = words[1]
        elif head == ".ends":
            sub = None
        elif sub and head.startswith("x"):
            model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            nodes = words[1:words.index(model)]
            if "fet" in model:
                if len(nodes) != 4:
                    raise FaultError(f"{sub}/{words[0]}: {len(nodes)} terminals, a MOS has 4")
                found[f"{sub}/{words[0]}"] = ("mos", nodes, first, last)
            elif "cap_mim" in model:
                if len(nodes) != 2:
                    raise FaultError(f"{sub}/{words[0]}: {len(nodes)} terminals, a MIM has 2")
                found[f"{sub}/{words[0]}"] = ("cap", nodes, first, last)
    return found


def inject(text, device, kind):
    devs = devices(text)
    if device not in devs:
        raise FaultError(f"no device {device}")
    dkind, nodes, first, last = devs[device]
    kinds = MOS_KINDS if dkind == "mos" else CAP_KINDS
    if kind not in kinds:
        raise FaultError(f"{device} is a {dkind}: kinds are {', '.join(kinds)}")
    lines, _ = logical_lines(text)
    name = device.split("/")[1]
    tag = re.sub(r"\W", "_", name)
    line = lines[first]
    words = line.split()
    new_nodes = list(nodes)
    extra = []
    if kind in ("d_open", "s_open", "g_open", "open"):
        pos = {"d_open": 0, "g_open": 1, "s_open": 2, "open": 1}[kind]
        if len(words) < 1 + len(nodes):
            raise FaultError(f"{device}: its terminals do not all sit on its first line")
        new = f"fault_{tag}_{kind}"
        new_nodes[pos] = new
        back = nodes[3] if kind == "g_open" else nodes[pos]
        extra.append(f"R_FAULT_{tag} {new} {back} {R_OPEN}")
        # only an open moves a terminal; a short leaves the device's lines as they are (terminals may go on
        # past the first line)
        lines[first] = " ".join([words[0]] + new_nodes + words[1 + len(nodes):])
    else:
        a, b = (nodes[0], nodes[2]) if dkind == "mos" else (nodes[0], nodes[1])
        extra.append(f"R_FAULT_{tag} {a} {b} {R_SHORT}")
    lines[last] = lines[last] + "\n" + "\n".join(extra)
    return "\n".join(lines)


def fault_list(text, subckts):
    out = []
    for dev, (dkind, _, _, _) in devices(text).items():
        if dev.split("/")[0] in subckts:
            out += [f"{dev} {k}" for k in (MOS_KINDS if dkind == "mos" else CAP_KINDS)]
    if not out:
        raise FaultError(f"no devices in {', '.join(subckts)}")
    return out


def main(argv):
    try:
        if len(argv) >= 3 and argv[1] == "--list":
            text = open(argv[2]).read()
            print("\n".join(fault_list(text, argv[3:])))
            return 0
        if len(argv) != 4:
            print(__doc__, file=sys.stderr)
            return 2
        path, device, kind = argv[1:]
        text = open(path).read()
        out = inject(text, device, kind)  # before opening for writing: a failed injection leaves the file
        open(path, "w").write(out)
        return 0
    except (OSError, FaultError) as e:
        print(f"inject_fault: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
