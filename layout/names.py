"""Magic's extraction of a drawn cell, with the schematic's instance names on its devices.

On SG13G2 Magic writes every MOS finger as a device of its own (`X12 d g s b sg13_lv_nmos ad=.. pd=..
as=.. ps=.. w=FINGER l=.. pre_layout=0`, no ng, drain and source in either order). A schematic device
with ng=N therefore takes N fingers, the first under its name and the others as NAME_f2 to NAME_fN,
so a probe on NAME reads one finger. The kit's Magic rules write a cap_cmim as
`X.. top bottom cap_cmim w=.. l=..`.
"""
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
CAP_MODELS = {"cap_cmim"}
UNNAMED = re.compile(r"net_[0-9_]+")
SIZE_TOLERANCE = 1e-3
SEARCH_LIMIT = 200_000
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class NamesError(Exception):
    """An input that cannot be renamed."""


class Device:
    def __init__(self, name, nodes, model, params, line):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.line = line
        self.ng = round(params.get("ng", 1))
        if params.get("m", 1) != 1:
            raise NamesError(f"line {line}: {name} has m, which is not renamed")
        if model in MOS_MODELS and (len(nodes) != 4 or self.ng < 1):
            raise NamesError(f"line {line}: {name} is no four-terminal MOS with ng of 1 or more")
        if model in CAP_MODELS and len(nodes) != 2:
            raise NamesError(f"line {line}: {name} is no two-terminal cap_cmim")
        for key in ("w", "l"):
            if key not in params:
                raise NamesError(f"line {line}: {name} has no {key}")

    @property
    def finger_width(self):
        return self.params["w"] / self.ng

    def describe(self):
        sizes = " ".join(f"{key}={self.params[key] * 1e6:g}u" for key in ("w", "l"))
        fingers = f" ng={self.ng}" if self.model in MOS_MODELS else ""
        return f"{self.name} ({self.model} {sizes}{fingers} on {' '.join(self.nodes)})"


class Subcircuit:
    def __init__(self, name, ports, devices, others):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.others = others


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """(first physical line index, text) for each line after joining continuations and dropping comments."""
    lines = []
    for index, raw in enumerate(text.splitlines()):
        line = re.split(r";| \$ ", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NamesError(f"line {index + 1}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((index, line))
    return lines


def parse_instance(index, line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.split()
    params = {}
    words = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            try:
                params[key.lower()] = number(value)
            except ValueError:
                raise NamesError(f"line {index + 1}: {tokens[0]} has {token}, no number") from None
        elif params:
            raise NamesError(f"line {index + 1}: {tokens[0]} has {token} among its parameters")
        else:
            words.append(token)
    if len(words) < 2:
        raise NamesError(f"line {index + 1}: {tokens[0]} has no nodes and model")
    return Device(tokens[0], [node.lower() for node in words[:-1]], words[-1].lower(), params, index + 1)


def parse_subcircuit(text, cell=None, extracted=False):
    """The subcircuit named cell (or the only one) in a SPICE text.

    A schematic may hold MOS and cap_cmim instances only. An extraction may also hold parasitic C and R."""
    found = []
    current = None
    for index, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NamesError(f"line {index + 1}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NamesError(f"line {index + 1}: .subckt with no name")
            current = Subcircuit(tokens[1].lower(), [port.lower() for port in tokens[2:]], [], [])
        elif keyword == ".ends":
            if current is None:
                raise NamesError(f"line {index + 1}: .ends outside a subcircuit")
            found.append(current)
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            device = parse_instance(index, line)
            if device.model not in MOS_MODELS | CAP_MODELS:
                raise NamesError(f"line {index + 1}: {device.name} is a {device.model}, which is not renamed")
            current.devices.append(device)
        elif extracted and keyword[0] in "cr" and len(tokens) == 4:
            try:
                number(tokens[3])
            except ValueError:
                raise NamesError(f"line {index + 1}: {tokens[0]} has no value") from None
            current.others.append(tokens[0])
        else:
            raise NamesError(f"line {index + 1}: cannot read '{line}'")
    if current is not None:
        raise NamesError(f"{current.name} has no .ends")

    if cell is None:
        if len(found) != 1:
            raise NamesError(f"{len(found)} subcircuits where one was expected")
        return found[0]
    for subcircuit in found:
        if subcircuit.name == cell.lower():
            return subcircuit
    raise NamesError(f"no subcircuit {cell}")


def same(a, b):
    return abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b))


def sizes_fit(device, candidate):
    if device.model != candidate.model or not same(device.params["l"], candidate.params["l"]):
        return False
    if device.model in CAP_MODELS:
        return same(device.params["w"], candidate.params["w"])
    return same(device.finger_width, candidate.finger_width)


def orientations(device, candidate):
    """Pairs of (schematic net, extracted net) for each way the candidate can sit; a MOS may swap D and S."""
    pairs = [list(zip(device.nodes, candidate.nodes))]
    if device.model in MOS_MODELS:
        drain, gate, source, bulk = candidate.nodes
        pairs.append(list(zip(device.nodes, [source, gate, drain, bulk])))
    return pairs


class Binding:
    """Schematic nets tied to extracted nets. A named extracted net matches only its own schematic name."""

    def __init__(self, named):
        self.named = named
        self.forward = {}
        self.backward = {}

    def fits(self, pairs):
        forward = {}
        backward = {}
        for net, extracted_net in pairs:
            if not UNNAMED.fullmatch(extracted_net):
                if extracted_net != net:
                    return None
                continue
            if net in self.named:
                return None
            bound = self.forward.get(net, forward.get(net))
            if bound is not None and bound != extracted_net:
                return None
            owner = self.backward.get(extracted_net, backward.get(extracted_net))
            if owner is not None and owner != net:
                return None
            if bound is None:
                forward[net] = extracted_net
                backward[extracted_net] = net
        return forward

    def add(self, new):
        for net, extracted_net in new.items():
            self.forward[net] = extracted_net
            self.backward[extracted_net] = net

    def remove(self, new):
        for net, extracted_net in new.items():
            del self.forward[net]
            del self.backward[extracted_net]


def choices(device, extracted, used, binding):
    """Each distinct way to seat the device: (new bindings, extracted indices), in the extraction's order."""
    seen = []
    result = []
    for index, candidate in enumerate(extracted):
        if index in used or not sizes_fit(device, candidate):
            continue
        for pairs in orientations(device, candidate):
            new = binding.fits(pairs)
            if new is None or new in seen:
                continue
            seen.append(new)
            binding.add(new)
            picked = fingers(device, extracted, used, binding, index)
            binding.remove(new)
            if picked:
                result.append((new, picked))
    return result


def fingers(device, extracted, used, binding, first):
    """The first extracted devices from index first on that add up to the device's fingers under binding."""
    needed = device.ng if device.model in MOS_MODELS else 1
    picked = []
    for index in range(first, len(extracted)):
        candidate = extracted[index]
        if index in used or not sizes_fit(device, candidate):
            continue
        count = candidate.ng if device.model in MOS_MODELS else 1
        if count > needed:
            continue
        if any(binding.fits(pairs) == {} for pairs in orientations(device, candidate)):
            picked.append(index)
            needed -= count
            if needed == 0:
                return picked
    return None


def match(schematic, extracted):
    """{schematic device name: [extracted device names]}, each schematic device on its fingers in order."""
    named = {net for device in extracted.devices for net in device.nodes if not UNNAMED.fullmatch(net)}
    named |= set(extracted.ports)

    # Devices with no candidate at all
    for device in schematic.devices:
        needed = device.ng if device.model in MOS_MODELS else 1
        supply = 0
        for candidate in extracted.devices:
            if sizes_fit(device, candidate) and any(
                    Binding(named).fits(pairs) is not None for pairs in orientations(device, candidate)):
                supply += candidate.ng if device.model in MOS_MODELS else 1
        if supply < needed:
            raise NamesError(f"no extracted device fits {device.describe()}")

    # Depth-first search, backing up only where a binding of unnamed nets leads nowhere
    binding = Binding(named)
    used = set()
    stack = [choices(schematic.devices[0], extracted.devices, used, binding)] if schematic.devices else []
    taken = []
    deepest = 0
    steps = 0
    while stack and len(taken) < len(schematic.devices):
        if not stack[-1]:
            stack.pop()
            if taken:
                new, picked = taken.pop()
                binding.remove(new)
                used.difference_update(picked)
            continue
        steps += 1
        if steps > SEARCH_LIMIT:
            raise NamesError(f"no assignment found in {SEARCH_LIMIT} steps")
        new, picked = stack[-1].pop(0)
        binding.add(new)
        used.update(picked)
        taken.append((new, picked))
        deepest = max(deepest, len(taken))
        if len(taken) < len(schematic.devices):
            stack.append(choices(schematic.devices[len(taken)], extracted.devices, used, binding))
    if len(taken) < len(schematic.devices):
        device = schematic.devices[min(deepest, len(schematic.devices) - 1)]
        raise NamesError(f"no extracted device left for {device.describe()}")

    mapping = {}
    for device, (_, picked) in zip(schematic.devices, taken):
        mapping[device.name] = [extracted.devices[index].name for index in picked]

    # Leftovers must be shorted dummies: drain, gate and source on one net (a PMOS's well is VDD)
    for index, candidate in enumerate(extracted.devices):
        if index not in used and len(set(candidate.nodes[:3])) != 1:
            raise NamesError(f"extracted {candidate.describe()} has no schematic device")
    return mapping


def new_names(mapping):
    """{extracted name: new name}: the first finger takes the schematic name, the others NAME_fK."""
    names = {}
    for name, parts in mapping.items():
        for number_of_finger, part in enumerate(parts, start=1):
            names[part] = name if number_of_finger == 1 else f"{name}_f{number_of_finger}"
    return names


def rename(schematic_text, extracted_text, schematic_path="schematic", extracted_path="extraction"):
    """(renamed extraction text, mapping)."""
    extracted = parse_subcircuit(extracted_text, extracted=True)
    schematic = parse_subcircuit(schematic_text, extracted.name)
    if schematic.ports != extracted.ports:
        raise NamesError(f"ports differ: {' '.join(schematic.ports)} against {' '.join(extracted.ports)}")
    mapping = match(schematic, extracted)
    names = new_names(mapping)

    # Every instance name once, case-insensitively
    final = [names.get(device.name, device.name).lower() for device in extracted.devices]
    final += [name.lower() for name in extracted.others]
    clashes = sorted({name for name in final if final.count(name) > 1})
    if clashes:
        raise NamesError(f"names used twice after renaming: {' '.join(clashes)}")

    lines = extracted_text.splitlines(keepends=True)
    for device in extracted.devices:
        if device.name in names:
            index = device.line - 1
            lines[index] = re.sub(r"^(\s*)\S+", lambda found: found.group(1) + names[device.name],
                                  lines[index], count=1)
    header = (f"* Generated by python3 -m layout.names from {extracted_path} "
              f"with the instance names of {schematic_path}\n")
    return header + "".join(lines), mapping


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m layout.names SCHEMATIC EXTRACTED OUT", file=sys.stderr)
        return 2
    schematic_path, extracted_path, out_path = arguments
    try:
        texts = []
        for path in (schematic_path, extracted_path):
            if not Path(path).is_file():
                raise NamesError(f"{path}: no such file")
            texts.append(Path(path).read_text())
        text, mapping = rename(*texts, schematic_path, extracted_path)
    except NamesError as error:
        print(f"names: {error}", file=sys.stderr)
        return 1

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)
    used = sum(len(parts) for parts in mapping.values())
    total = len(parse_subcircuit(texts[1], extracted=True).devices)
    print(f"{out_path}: {len(mapping)} schematic devices on {used} extracted devices, "
          f"{total - used} shorted dummies keep their names")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
