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


# ripple paths: which rail each net of the macro follows at the converter's frequency, in
# each mode; an output's pin and drain buses follow the rail of its load, so every farad
# from them to a net on the other rail carries ripple current through the load
MODES = {"fast": ("fast", ()), "sleep": ("sleep", ()), "partial": ("fast", ("snk0", "src0"))}
OUTPUT_RAIL = {**{f"snk{k}": "vdd" for k in range(4)}, **{f"src{k}": "vss" for k in range(2)}}
OUTPUT_OTHER_BUDGET = 25e-15
LINE_OTHER_BUDGET = {"xcore_pg": ("vdd", 10e-15), "xcore_xarray_ngd": ("vss", 30e-15)}

# zero-bias junction capacitance of the kit's sg13_hv devices at the typical corner, per um2
# of drain, um of field edge and um of gate edge, so an upper bound at any reverse bias
JUNCTION = {"sg13_hv_nmos": (0.85856e-15, 0.024557e-15, 0.013846e-15),
            "sg13_hv_pmos": (0.8095e-15, 0.042583e-15, 0.031e-15)}
BULK = {"sg13_hv_nmos": "vss", "sg13_hv_pmos": "vdd"}

# the joins between R's strips, since R hangs from VSS
STACKED = {"rppd": "vss"}
MIM_AREA, MIM_EDGE = 1.5e-15, 0.04e-15


def other(rail):
    return "vss" if rail == "vdd" else "vdd"


def output_nets(output, mode):
    """the pin and the buses that carry its current, or nothing for an output that is off"""
    speed, off = MODES[mode]
    if output in off:
        return []
    kind, k = output[:3], output[3:]
    buses = ["dr", "df", "ds"] if kind == "snk" else ["qr", "qf", "qs"]
    if speed == "sleep":
        buses.remove("df" if kind == "snk" else "qf")
    return [output] + [f"xcore_xarray_{bus}{k}" for bus in buses]


def named_rail(net, mode):
    """the rail that a named net of the flat macro follows while running, or None"""
    speed, off = MODES[mode]
    fast = speed == "fast"
    on = {f"snk{k}": f"snk{k}" not in off for k in range(4)} | {f"src{k}": f"src{k}" not in off for k in range(2)}
    high = {True: "vdd", False: "vss"}
    fixed = {"vdd": "vdd", "vss": "vss", "en": "vdd", "enb": "vss", "xcore_pg": "vdd", "xcore_ng": "vss",
             "xcore_s": "vss", "xcore_xloop_x": "vss", "xcore_xarray_ngd": "vss", "xcore_xarray_nc": "vdd",
             "xcore_xarray_vb": "vdd", "xcore_xarray_drr_1": "vdd", "xcore_xarray_xinr_1": "vss",
             "range": high[fast], "xcore_xarray_rangeb": high[not fast],
             "xcore_xarray_ranged": high[fast]}
    if net in fixed:
        return fixed[net]
    for k in range(4):
        active = on[f"snk{k}"] and fast
        sink = {f"snk{k}": "vdd", f"oesnk{k}": high[on[f"snk{k}"]],
                f"xcore_xarray_oesnkd{k}": high[on[f"snk{k}"]], f"xcore_xarray_oesnkb{k}": high[not on[f"snk{k}"]],
                f"xcore_xarray_ds{k}": high[on[f"snk{k}"]], f"xcore_xarray_df{k}": high[active],
                f"xcore_xarray_dr{k}": high[on[f"snk{k}"]], f"xcore_xarray_drs{k}_1": "vdd",
                f"xcore_xarray_cns{k}": high[not active], f"xcore_xarray_cns{k}_1": "vss",
                f"xcore_xarray_cns{k}_2": "vdd"}
        if net in sink:
            return sink[net]
    for k in range(2):
        active = on[f"src{k}"] and fast
        source = {f"src{k}": "vss", f"oesrc{k}": high[on[f"src{k}"]], f"xcore_xarray_oesrcb{k}": high[not on[f"src{k}"]],
                  f"xcore_xarray_qs{k}": high[not on[f"src{k}"]], f"xcore_xarray_qf{k}": high[not active],
                  f"xcore_xarray_qr{k}": high[not on[f"src{k}"]], f"xcore_xarray_xinq{k}_1": "vss",
                  f"xcore_xarray_cnq{k}": high[active], f"xcore_xarray_cnq{k}_1": "vdd",
                  f"xcore_xarray_cnq{k}_2": "vss"}
        if net in source:
            return source[net]

    # trim at the default code: pins low, inverter outputs high, segments on PG or pulled up
    if net.startswith("trim"):
        return "vss"
    if net.startswith(("xcore_xtrim_t", "xcore_xtrim_mt")):
        return "vdd"
    return None


def devices(text, cell):
    """(model, [nets], {parameter: value}) of every X card in the .subckt cell"""
    found, inside = [], False
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) < 2:
                raise WiringError(f"device card with too few fields: {line.strip()!r}")
            found.append((plain[-1], plain[:-1], {key: spice_number(value) for key, value in parameters.items()}))
    if not found:
        raise WiringError(f"no device in .subckt {cell}")
    return found


def rails(elements, cards, mode):
    """a function that gives the rail of a net; a net that no rule names must lie between
    source and drain terminals of one kind of MOS only, as the inner nodes of a stack do,
    or between the strips of R"""
    kinds = {}
    for model, nets, _ in cards:
        if model in BULK and len(nets) == 4:
            for net in (nets[0], nets[2]):
                kinds.setdefault(net, set()).add(BULK[model])
            kinds.setdefault(nets[1], set()).add("gate")
        else:
            for net in nets:
                kinds.setdefault(net, set()).add(model)

    def follows(net):
        rail = named_rail(net, mode)
        if rail is None and len(kinds.get(net, ())) == 1:
            kind = next(iter(kinds[net]))
            rail = STACKED.get(kind, kind if kind in ("vdd", "vss") else None)
        if rail is None:
            raise WiringError(f"net {net} follows no known rail in the {mode} mode")
        return rail
    return follows


def junctions(cards, nets, rail):
    """zero-bias drain and source junctions on nets whose bulk is the other rail"""
    total = 0.0
    for model, terminals, parameters in cards:
        if model not in JUNCTION or BULK[model] == rail or len(terminals) != 4:
            continue
        area, field, gate = JUNCTION[model]
        width = parameters.get("w", 0.0) * 1e6
        for terminal, a, p in ((terminals[0], "ad", "pd"), (terminals[2], "as", "ps")):
            if terminal in nets:
                if a not in parameters or p not in parameters:
                    raise WiringError(f"a {model} on {terminal} has no {a} or {p}")
                total += area * parameters[a] * 1e12 + field * (parameters[p] * 1e6 - width) + gate * width
    return total


def coupling_table(text):
    """each running output's pin and buses, and PG and NGD, against the nets on the other
    rail, in each mode"""
    elements, cards = capacitors(text, "pohsib"), devices(text, "pohsib")
    rows, over = [], False
    for mode in MODES:
        follows = rails(elements, cards, mode)
        for output, rail in OUTPUT_RAIL.items():
            nets = set(output_nets(output, mode))
            if not nets:
                continue
            wiring = sum(farads for a, b, farads in elements
                         if (a in nets) != (b in nets) and follows(b if a in nets else a) != rail)
            junction = junctions(cards, nets, rail)
            total = wiring + junction
            over |= total > OUTPUT_OTHER_BUDGET
            rows.append(f"| {mode} | {output} | {other(rail).upper()} | {wiring * 1e15:.1f} | {junction * 1e15:.1f} | "
                        f"{total * 1e15:.1f} | {OUTPUT_OTHER_BUDGET * 1e15:.0f} |")
        for line, (rail, budget) in LINE_OTHER_BUDGET.items():
            wiring = sum(farads for a, b, farads in elements
                         if line in (a, b) and a != b and follows(b if a == line else a) != rail)
            plates = sum(MIM_AREA * parameters["w"] * parameters["l"] * 1e12 + MIM_EDGE * 2e6 * (parameters["w"] + parameters["l"])
                         for model, nets, parameters in cards
                         if model == "cap_cmim" and line in nets and follows(nets[1] if nets[0] == line else nets[0]) != rail)
            over |= wiring > budget
            rows.append(f"| {mode} | {line.replace('xcore_xarray_', '').replace('xcore_', '')} | {other(rail).upper()} | "
                        f"{wiring * 1e15:.1f} | | {(wiring + plates) * 1e15:.1f} with {plates * 1e15:.0f} of MIM | "
                        f"{budget * 1e15:.0f} |")
    header = ["| Mode | Net | Other rail | Wiring fF | Junctions fF | Total fF | Budget fF |",
              "|---|---|---|---|---|---|---|"]
    return header + rows, over


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m pohsib.wiring CORE.spice [MACRO.spice]", file=sys.stderr)
        return 2
    try:
        core = capacitors(Path(argv[1]).read_text(), "pohsib_core")
        macro_text = Path(argv[2]).read_text() if len(argv) == 3 else None
        rows, over = core_table(core)
        if macro_text is not None:
            added, over_added = macro_table(core, capacitors(macro_text, "pohsib"))
            coupled, over_coupled = coupling_table(macro_text)
            rows += ["", *added, "", *coupled]
            over |= over_added or over_coupled
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
