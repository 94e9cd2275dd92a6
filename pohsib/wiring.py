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


# what the macro's own routing may add, farads: total, and to the nets that do not follow
# the line's own rail; each output to the rail that its load does not follow
ADDED_BUDGET = 50e-15
OTHER_RAIL_BUDGET = {"pg": ("vdd", 5e-15), "xarray_ngd": ("vss", 10e-15)}
OUTPUTS = {"snk0": "vss", "snk1": "vss", "snk2": "vss", "snk3": "vss", "src0": "vdd", "src1": "vdd"}
OUTPUT_BUDGET = 10e-15


def core_table(elements):
    rows, over = [], False
    for net in NETS:
        total, shares = per_net(elements, net)
        budget = BUDGET.get(net)
        over |= budget is not None and total > budget
        limit = f"{budget * 1e15:.0f}" if budget else ""
        rows.append(f"| {net} | {total * 1e15:.1f} | {shares.get('vdd', 0) * 1e15:.1f} | "
                    f"{shares.get('vss', 0) * 1e15:.1f} | {limit} |")
    return ["| Net | Wiring fF | To VDD fF | To VSS fF | Budget fF |", "|---|---|---|---|---|"] + rows, over


def macro_table(core, macro):
    """What the macro adds to the core's lines and outputs, the macro's nets named as its
    flat extraction names them (xcore_pg)."""
    rows, over = [], False
    for net in NETS:
        total, shares = per_net(core, net)
        flat_total, flat_shares = per_net(macro, f"xcore_{net}")
        if not flat_shares:
            raise WiringError(f"the macro's extraction has no net xcore_{net}")
        added = flat_total - total
        own, limit = OTHER_RAIL_BUDGET.get(net, (None, None))
        if own:
            to_other = sum(value for other, value in flat_shares.items() if other != own) - \
                sum(value for other, value in shares.items() if other != own)
            over |= to_other > limit
            other_text, limit_text = f"{to_other * 1e15:.2f}", f"{limit * 1e15:.0f}"
        else:
            other_text, limit_text = "", ""
        over |= added > ADDED_BUDGET
        rows.append(f"| {net} | {total * 1e15:.1f} | {flat_total * 1e15:.1f} | {added * 1e15:.2f} | "
                    f"{ADDED_BUDGET * 1e15:.0f} | {other_text} | {limit_text} |")
    for net, rail in OUTPUTS.items():
        total, shares = per_net(core, net)
        flat_total, flat_shares = per_net(macro, net)
        if not flat_shares:
            raise WiringError(f"the macro's extraction has no net {net}")
        to_rail = flat_shares.get(rail, 0.0) - shares.get(rail, 0.0)
        over |= to_rail > OUTPUT_BUDGET
        rows.append(f"| {net} | {total * 1e15:.1f} | {flat_total * 1e15:.1f} | {(flat_total - total) * 1e15:.2f} | "
                    f" | {to_rail * 1e15:.2f} to {rail.upper()} | {OUTPUT_BUDGET * 1e15:.0f} |")
    header = ["| Net | Core fF | Macro fF | Added fF | Budget fF | Added off its rail fF | Budget fF |",
              "|---|---|---|---|---|---|---|"]
    return header + rows, over


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m pohsib.wiring CORE.spice [MACRO.spice]", file=sys.stderr)
        return 2
    try:
        core = capacitors(Path(argv[1]).read_text(), "pohsib_core")
        macro = capacitors(Path(argv[2]).read_text(), "pohsib") if len(argv) == 3 else None
        rows, over = core_table(core)
        if macro is not None:
            added, over_added = macro_table(core, macro)
            rows += ["", *added]
            over |= over_added
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
