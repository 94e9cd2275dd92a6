import re

# LEF direction of each Verilog direction
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LEF_USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}


class ViewError(Exception):
    pass


# SPICE

def joined_cards(text):
    """Cards of a SPICE text with their + continuation lines joined, comment lines left out."""
    cards = []
    for line in text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)
    return cards


def subckt_ports(text, name):
    """Port names of .subckt name, in their order."""
    found = []
    for card in joined_cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found.append([word for word in words[2:] if "=" not in word])
    if not found:
        raise ViewError(f"no .subckt {name}")
    if len(found) > 1:
        raise ViewError(f".subckt {name} is defined {len(found)} times")
    if not found[0]:
        raise ViewError(f".subckt {name} has no ports")
    return found[0]


def subckt_calls(text, name):
    """{instance: nets} of every X card that calls the subcircuit name."""
    calls = {}
    for card in joined_cards(text):
        words = [word for word in card.split() if "=" not in word]
        if words[0][0] in "xX" and len(words) > 1 and words[-1].lower() == name.lower():
            calls[words[0]] = words[1:-1]
    return calls


# Verilog, as yosys writes it in RTLIL

def rtlil_ports(text, module):
    """[(name, direction)] of a module in RTLIL text, in the order of its port numbers."""
    ports, depth, inside, seen = {}, 0, False, False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "module":
            depth, inside = 1, words[1].lstrip("\\") == module
            seen = seen or inside
        elif words[0] in ("cell", "process", "switch"):
            depth += 1
        elif words[0] == "end":
            depth -= 1
            inside = inside and depth > 0
        elif inside and depth == 1 and words[0] == "wire":
            found = re.search(r"\b(input|output|inout) (\d+) \\(\S+)$", " ".join(words))
            if found:
                ports[int(found[2])] = (found[3], found[1])
    if not seen:
        raise ViewError(f"no module {module}")
    if sorted(ports) != list(range(1, len(ports) + 1)):
        raise ViewError(f"port numbers of {module} are not 1 to {len(ports)}")
    return [ports[number] for number in sorted(ports)]


# LEF

def lef_pins(text, macro):
    """{pin: (direction, use)} of a LEF macro, in the order of its PIN blocks.

    USE defaults to SIGNAL, as in LEF. A pin without DIRECTION is an error rather than taken
    as INPUT, so that a macro never reaches a digital flow with a guessed direction.
    """
    pins, inside, seen, pin = {}, False, False, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"line {number}"
        if words[0] == "MACRO":
            if pin:
                raise ViewError(f"{where}: PIN {pin} is not closed")
            inside = len(words) > 1 and words[1] == macro
            seen = seen or inside
        elif not inside:
            continue
        elif words[0] == "END" and words[1:2] == [macro] and not pin:
            inside = False
        elif words[0] == "PIN":
            if pin:
                raise ViewError(f"{where}: PIN {pin} is not closed")
            if len(words) < 2:
                raise ViewError(f"{where}: PIN without a name")
            pin = words[1]
            if pin in pins:
                raise ViewError(f"{where}: PIN {pin} is defined twice")
            pins[pin] = [None, "SIGNAL"]
        elif pin and words[0] == "END" and words[1:2] == [pin]:
            if pins[pin][0] is None:
                raise ViewError(f"{where}: PIN {pin} has no DIRECTION")
            pins[pin] = tuple(pins[pin])
            pin = None
        elif pin and words[0] == "DIRECTION":
            if len(words) < 3 or words[1] not in LEF_DIRECTION.values():
                raise ViewError(f"{where}: DIRECTION of PIN {pin} is not INPUT, OUTPUT or INOUT")
            pins[pin][0] = words[1]
        elif pin and words[0] == "USE":
            if len(words) < 3 or words[1] not in LEF_USES:
                raise ViewError(f"{where}: USE of PIN {pin} is not one of {', '.join(sorted(LEF_USES))}")
            pins[pin][1] = words[1]
    if not seen:
        raise ViewError(f"no MACRO {macro}")
    if pin:
        raise ViewError(f"PIN {pin} is not closed at the end of the file")
    if inside:
        raise ViewError(f"MACRO {macro} is not closed at the end of the file")
    if not pins:
        raise ViewError(f"MACRO {macro} has no PIN")
    return pins


def lef_problems(pins, ports, verilog):
    """Disagreements of LEF pins with the .subckt ports and with the Verilog ports and their directions."""
    problems = []
    missing = [port for port in ports if port not in pins]
    extra = [name for name in pins if name not in ports]
    if missing:
        problems.append(f"no PIN for {', '.join(missing)}")
    if extra:
        problems.append(f"PIN {', '.join(extra)} is not a port of the subcircuit")
    for name, use in SUPPLY_USE.items():
        if name in pins and pins[name][1] != use:
            problems.append(f"PIN {name} is USE {pins[name][1]} instead of {use}")
    for name, direction in verilog:
        if name in pins and pins[name][0] != LEF_DIRECTION[direction]:
            problems.append(f"PIN {name} is DIRECTION {pins[name][0]}, but the Verilog port is {direction}")
    return problems
