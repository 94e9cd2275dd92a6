import re
import sys
from pathlib import Path

# budgets for the wiring of the heavy lines, farads
BUDGET = {"pg": 0.5e-12, "xarray_ngd": 0.5e-12}
NETS = ["pg", "xarray_ngd", "xloop_x", "ng"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class WiringError(Exception):
    pass


def spice_number(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not found:
        raise WiringError(f"{word!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def capacitors(text, cell):
    """(net, net, farads) of every capacitor card in the .subckt cell."""
    lines, inside, found = [], False, []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) < 4:
                raise WiringError(f"capacitor card with too few fields: {line.strip()!r}")
            value = words[3].split("=")[-1]
            found.append((words[1].lower(), words[2].lower(), spice_number(value)))
    if not found:
        raise WiringError(f"no capacitor in .subckt {cell}")
    return found


def per_net(elements, net):
    """Total wiring capacitance on net, and its share to each other net."""
    shares = {}
    for a, b, farads in elements:
        if net in (a, b) and a != b:
            other = b if a == net else a
            shares[other] = shares.get(other, 0.0) + farads
    return sum(shares.values()), shares


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m pohsib.wiring EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        elements = capacitors(Path(argv[1]).read_text(), "pohsib_core")
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    print("| Net | Wiring fF | To VDD fF | To VSS fF | Budget fF |")
    print("|---|---|---|---|---|")
    over = False
    for net in NETS:
        total, shares = per_net(elements, net)
        budget = BUDGET.get(net)
        over |= budget is not None and total > budget
        limit = f"{budget * 1e15:.0f}" if budget else ""
        print(f"| {net} | {total * 1e15:.1f} | {shares.get('vdd', 0) * 1e15:.1f} | {shares.get('vss', 0) * 1e15:.1f} | {limit} |")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
