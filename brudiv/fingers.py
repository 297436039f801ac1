import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)((?:\s+\w+=\S+)*)\s*$")
PARAM = re.compile(r"(\w+)=(\S+)")
SIDES = (("ad", "as"), ("pd", "ps"))


class NetlistError(ValueError):
    pass


def schematic_names(text):
    """The schematic's transistors by their nets and model, for those that are alone in having them."""
    found = {}
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        match = MOS.match(line)
        if match and "fet_" in line:
            name, drain, gate, source_net, bulk, model, _ = match.groups()
            key = (frozenset((drain.lower(), source_net.lower())), gate.lower(), bulk.lower(), model.lower())
            found[key] = None if key in found else name
    return {key: name for key, name in found.items() if name}


def merge(text, source="netlist", names=None):
    """Join the fingers that Magic writes as separate transistors into one multi-finger device.

    Fingers share gate, bulk, model and length and connect the same two nets, in either order.
    Every other line, the parasitic capacitors among them, is kept as it is. A joined device
    whose nets and model match one schematic transistor of names takes its name, so that
    benches can probe it as in the schematic.
    """
    lines, groups, order = [], {}, []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError(f"{source}, line {number}: a .subckt inside a .subckt")
            inside, groups, order = True, {}, []
        if word == ".ends":
            if not inside:
                raise NetlistError(f"{source}, line {number}: .ends with no .subckt")
            lines += [_device(_name(index, key, names), groups[key]) for index, key in enumerate(order)]
            inside = False
        if inside and word.startswith("x") and "fet_" in line:
            match = MOS.match(line)
            if not match:
                raise NetlistError(f"{source}, line {number}: transistor line not understood: {line.strip()}")
            name, drain, gate, source_net, bulk, model, rest = match.groups()
            params = {key.lower(): value for key, value in PARAM.findall(rest)}
            missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in params]
            if missing:
                raise NetlistError(f"{source}, line {number}: {name} has no {', '.join(missing)}")
            try:
                numbers = {key: float(params[key]) for key in ("w", "l", "ad", "as", "pd", "ps")}
            except ValueError:
                raise NetlistError(f"{source}, line {number}: {name} has a size that is not a number") from None
            if "nf" in params or "m" in params or "mult" in params:
                raise NetlistError(f"{source}, line {number}: {name} is already a multiple device")
            key = (frozenset((drain, source_net)), gate, bulk, model.lower(), params["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((drain, gate, source_net, bulk, model, numbers))
            continue
        lines.append(line)
    if inside:
        raise NetlistError(f"{source}: .subckt with no .ends")
    return "\n".join(lines) + "\n"


def _name(index, key, names):
    nets, gate, bulk, model, _ = key
    return (names or {}).get((frozenset(net.lower() for net in nets), gate.lower(), bulk.lower(), model), f"XF{index}")


def _device(name, fingers):
    drain, gate, source, bulk, model, first = fingers[0]
    total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger_drain, _, _, _, _, sizes in fingers:
        total["w"] += sizes["w"]
        # a finger that faces the other way brings its source area to the merged drain
        flipped = finger_drain != drain
        for drain_key, source_key in SIDES:
            total[drain_key] += sizes[source_key if flipped else drain_key]
            total[source_key] += sizes[drain_key if flipped else source_key]
    return (f"{name} {drain} {gate} {source} {bulk} {model} l={first['l']:.6g} w={total['w']:.6g} nf={len(fingers)} "
            f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brudiv.fingers",
                                     description="Join Magic's per-finger transistors into multi-finger devices, keeping every parasitic.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--schematic", type=Path, help="take each joined device's name from this schematic where its nets match one")
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        names = schematic_names(args.schematic.read_text()) if args.schematic else None
        merged = merge(text, str(args.extracted), names)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* joined into multi-finger devices by python3 -m brudiv.fingers from {args.extracted}\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
