import re
from dataclasses import dataclass, field

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SKIPPED_TYPES = {"real", "realtime", "event", "string"}
CELL = re.compile(r"^\s*sky130_fd_sc_hd__(\w+)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.MULTILINE)
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.MULTILINE)
SAIF_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$\[\].]*")


class ActivityError(Exception):
    pass


@dataclass
class Window:
    timescale_s: float
    start: int
    end: int
    toggles: dict = field(default_factory=dict)
    high: dict = field(default_factory=dict)
    unknown: set = field(default_factory=set)

    @property
    def duration(self):
        return self.end - self.start

    def bit(self, name):
        """Toggle count and time at 1 of one bit, which must be known over the whole window."""
        if name not in self.toggles:
            raise ActivityError(f"{name} is not in the activity file")
        if name in self.unknown:
            raise ActivityError(f"{name} is unknown during the activity window")
        return self.toggles[name], self.high[name]


def parse_timescale(words):
    found = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(words))
    if not found:
        raise ActivityError(f"unreadable timescale {' '.join(words)}")
    return int(found.group(1)) * UNITS[found.group(2)]


def bit_names(path, reference, width):
    """Names of a variable's bits, most significant first."""
    found = re.fullmatch(r"([^\[\s]+)\s*(?:\[(\d+)(?::(\d+))?\])?", reference)
    if not found:
        raise ActivityError(f"unreadable variable name {reference}")
    name, msb, lsb = found.group(1), found.group(2), found.group(3)
    if msb is None:
        if width == 1:
            return [path + name]
        msb, lsb = width - 1, 0
    elif lsb is None:
        lsb = msb
    msb, lsb = int(msb), int(lsb)
    if abs(msb - lsb) + 1 != width:
        raise ActivityError(f"{reference} declares {width} bits")
    step = -1 if msb >= lsb else 1
    if width == 1 and found.group(2) is not None and found.group(3) is None:
        return [f"{path}{name}[{msb}]"]
    return [f"{path}{name}[{index}]" for index in range(msb, lsb + step, step)]


def read_vcd(text, root):
    """Toggles and time at 1 of every bit under the root scope, from the first time stamp to $dumpoff."""
    words = text.split()
    position = 0
    timescale_s = None
    scopes = []
    variables = {}

    def until_end():
        nonlocal position
        try:
            end = words.index("$end", position)
        except ValueError:
            raise ActivityError("a declaration has no $end")
        body = words[position:end]
        position = end + 1
        return body

    # declarations
    while True:
        if position >= len(words):
            raise ActivityError("the activity file has no $enddefinitions")
        keyword = words[position]
        position += 1
        if keyword == "$timescale":
            timescale_s = parse_timescale(until_end())
        elif keyword == "$scope":
            body = until_end()
            if len(body) != 2:
                raise ActivityError(f"unreadable scope {' '.join(body)}")
            scopes.append(body[1])
        elif keyword == "$upscope":
            until_end()
            if not scopes:
                raise ActivityError("$upscope outside every scope")
            scopes.pop()
        elif keyword == "$var":
            body = until_end()
            if len(body) < 4 or not body[1].isdigit():
                raise ActivityError(f"unreadable variable {' '.join(body)}")
            kind, width, code = body[0], int(body[1]), body[2]
            if kind in SKIPPED_TYPES or not scopes or scopes[0] != root:
                continue
            path = "".join(scope + "." for scope in scopes[1:])
            names = bit_names(path, " ".join(body[3:]), width)
            known = variables.setdefault(code, {"width": width, "names": []})
            if known["width"] != width:
                raise ActivityError(f"identifier {code} declared with two widths")
            known["names"].append(names)
        elif keyword == "$enddefinitions":
            until_end()
            break
        elif keyword in ("$date", "$version", "$comment"):
            until_end()
        else:
            raise ActivityError(f"unexpected {keyword} among the declarations")
    if timescale_s is None:
        raise ActivityError("the activity file has no timescale")
    if not variables:
        raise ActivityError(f"no variable under the scope {root}")

    # value changes
    values = {}
    changed = {}
    toggles = {code: [0] * item["width"] for code, item in variables.items()}
    high = {code: [0] * item["width"] for code, item in variables.items()}
    unknown = {code: [False] * item["width"] for code, item in variables.items()}
    start = time = end = None

    def apply(code, value):
        width = variables[code]["width"]
        if len(value) > width:
            raise ActivityError(f"value {value} is wider than identifier {code}")
        value = value.lower().rjust(width, value[0].lower() if value[0] in "xXzZ" else "0")
        if any(level not in "01xz" for level in value):
            raise ActivityError(f"unreadable value {value}")
        old = values.get(code)
        if old is not None and time is not None:
            span = time - changed[code]
            for index, (before, after) in enumerate(zip(old, value)):
                if before == "1":
                    high[code][index] += span
                elif before != "0" and span:
                    unknown[code][index] = True
                if before != after and before in "01" and after in "01":
                    toggles[code][index] += 1
        values[code] = value
        changed[code] = time

    while position < len(words):
        word = words[position]
        position += 1
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise ActivityError(f"unreadable time {word}")
            stamp = int(word[1:])
            if time is not None and stamp < time:
                raise ActivityError(f"time goes back from {time} to {stamp}")
            time = stamp
            if start is None:
                # values before the first time stamp (the parameters) start the window
                start = stamp
                changed.update((code, stamp) for code in changed)
        elif word == "$dumpoff":
            end = time
            break
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
            continue
        elif word == "$comment":
            until_end()
        elif word[0] in "01xXzZ":
            if word[1:] in variables:
                apply(word[1:], word[0])
        elif word[0] in "bB":
            if position >= len(words):
                raise ActivityError("a vector value has no identifier")
            code = words[position]
            position += 1
            if code in variables:
                apply(code, word[1:])
        elif word[0] in "rR":
            position += 1
        else:
            raise ActivityError(f"unreadable value change {word}")
    if end is None:
        raise ActivityError("the activity window has no $dumpoff to end it")
    if end <= start:
        raise ActivityError(f"the activity window from {start} to {end} is empty")

    window = Window(timescale_s, start, end)
    for code, item in variables.items():
        value = values.get(code)
        for index in range(item["width"]):
            if value is None:
                unsure = True
            else:
                level = value[index]
                if level == "1":
                    high[code][index] += end - changed[code]
                unsure = unknown[code][index] or (level not in "01" and end > changed[code])
            for names in item["names"]:
                window.toggles[names[index]] = toggles[code][index]
                window.high[names[index]] = high[code][index]
                if unsure:
                    window.unknown.add(names[index])
    return window


def netlist_targets(netlist, clocks):
    """(instance, pin, RTL bit) for every port but the clocks, every flop's Q and every clock gate's GATE.
    Flops are named after their register bit with a suffix from $, and a gate after its wrapper."""
    targets = []
    for direction, msb, lsb, name in PORT.findall(netlist):
        if name in clocks:
            continue
        if msb:
            low, high = sorted((int(msb), int(lsb)))
            targets += [(None, f"{name}[{index}]", f"{name}[{index}]") for index in range(low, high + 1)]
        else:
            targets.append((None, name, name))
    if not targets:
        raise ActivityError("the netlist declares no ports")

    registers = 0
    for cell, instance in CELL.findall(netlist):
        instance = instance.lstrip("\\")
        if cell.startswith("dlclkp"):
            if not instance.endswith(".gate"):
                raise ActivityError(f"clock gate {instance} is not a clock_gate wrapper's")
            targets.append((instance, "GATE", instance[:-len("gate")] + "enable"))
        elif cell.startswith(("df", "edf", "sdf", "dlx", "dlr")):
            if "$" not in instance or cell.startswith(("dlx", "dlr")):
                raise ActivityError(f"register {instance} ({cell}) has no register name")
            targets.append((instance, "Q", instance.split("$")[0]))
            registers += 1
    if not registers:
        raise ActivityError("the netlist has no flip-flops")
    return targets


def saif_text(window, targets, design):
    """SAIF of the window for the netlist's own pins, ports at the top and one instance a register."""
    top, instances = [], []
    for instance, pin, bit in targets:
        toggles, high = window.bit(bit)
        for name in (instance, pin):
            if name is not None and not SAIF_NAME.fullmatch(name):
                raise ActivityError(f"{name} cannot be written as a SAIF name")
        entry = f"({pin} (T0 {window.duration - high}) (T1 {high}) (TX 0) (TC {toggles}))"
        if instance is None:
            top.append(f"      {entry}")
        else:
            instances.append(f"    (INSTANCE {instance}\n      (NET {entry}))")
    picoseconds = round(window.timescale_s / 1e-12)
    if picoseconds not in (1, 10, 100):
        raise ActivityError(f"timescale {window.timescale_s} s is not 1, 10 or 100 ps")
    lines = ["(SAIFILE", '(SAIFVERSION "2.0")', '(DIRECTION "backward")', f'(DESIGN "{design}")',
             '(PROGRAM_NAME "flow/activity.py")', "(DIVIDER / )", f"(TIMESCALE {picoseconds} ps)",
             f"(DURATION {window.duration})", f"(INSTANCE {design}"]
    if top:
        lines += ["    (NET", *top, "    )"]
    lines += instances
    lines += [")", ")"]
    return "\n".join(lines) + "\n"
