import os
import re
import subprocess
import sys

CELL = "nic_osc"
NET = "x"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
CONTROL_LINES = (".subckt", ".ends", ".end", ".global", ".param", ".option", ".options")
NODE_COUNTS = {"x": 1, "c": 2, "r": 2, "l": 2, "d": 2, "q": 3, "m": 4}


class Refusal(Exception):
    pass


class Device:
    def __init__(self, name, nodes, parameters, where):
        self.name = name
        self.nodes = nodes
        self.parameters = parameters
        self.where = where

    def size(self, key):
        if key not in self.parameters:
            raise Refusal(f"{self.where}: {self.name} has no {key.upper()}")
        text = self.parameters[key].strip("'\"{}")
        match = NUMBER.fullmatch(text.lower())
        if not match:
            raise Refusal(f"{self.where}: {key.upper()}={self.parameters[key]} of {self.name} is not a number")
        value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
        if not value > 0:
            raise Refusal(f"{self.where}: {key.upper()} of {self.name} is not positive")
        return value


def words(text, where):
    """Splits a card at blanks outside quotes and braces, joining 'key = value'."""
    pieces, current, quote, depth = [], "", None, 0
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise Refusal(f"{where}: unbalanced braces")
        elif char.isspace() and depth == 0:
            if current:
                pieces.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise Refusal(f"{where}: unbalanced quotes or braces")
    if current:
        pieces.append(current)

    joined = []
    for piece in pieces:
        if joined and (piece.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += piece
        else:
            joined.append(piece)
    return joined


def cards(text, path):
    """Logical lines with their first physical line number, comments dropped."""
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not result:
                raise Refusal(f"{path}:{number}: continuation with nothing to continue")
            result[-1][1] += " " + stripped[1:]
            continue
        result.append([f"{path}:{number}", stripped])
    return result


def element(pieces, where):
    name = pieces[0]
    letter = name[0].lower()
    if letter not in NODE_COUNTS:
        raise Refusal(f"{where}: unparsed element {name}")

    bare = []
    parameters = {}
    for piece in pieces[1:]:
        if "=" in piece:
            key, _, value = piece.partition("=")
            bare_equals = "=" in value and value[0] not in "'\"{"
            if not re.fullmatch(r"[A-Za-z_]\w*", key) or not value or bare_equals:
                raise Refusal(f"{where}: unparsed parameter {piece!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise Refusal(f"{where}: {piece!r} follows the parameters")
        else:
            bare.append(piece)

    # an X card ends in its subcircuit name, other cards in a value or a model
    if len(bare) < NODE_COUNTS[letter] + 1:
        raise Refusal(f"{where}: too few nodes on {name}")
    if letter == "x":
        return Device(name, bare[:-1], parameters, where), bare[-1]
    return None, None


def mims(path):
    """The MIM devices of CELL whose top plate is on NET or one of its pieces."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise Refusal(f"netlist: {error}")

    found = []
    inside = None
    seen = False
    for where, card in cards(text, path):
        pieces = words(card, where)
        head = pieces[0].lower()
        if head.startswith("."):
            if head not in CONTROL_LINES:
                raise Refusal(f"{where}: unparsed control line {pieces[0]}")
            if head == ".subckt":
                if inside is not None or len(pieces) < 2:
                    raise Refusal(f"{where}: unparsed .subckt")
                inside = pieces[1].lower()
                seen = seen or inside == CELL
            elif head == ".ends":
                if inside is None:
                    raise Refusal(f"{where}: .ends outside a subcircuit")
                inside = None
            continue

        device, model = element(pieces, where)
        if inside != CELL or device is None or model.lower() != MODEL:
            continue
        if len(device.nodes) != 2:
            raise Refusal(f"{where}: {device.name} has {len(device.nodes)} nodes, not 2")
        top = device.nodes[0].lower()
        if top == NET or top.startswith(NET + "__"):
            device.size("w")
            device.size("l")
            found.append(device)

    if inside is not None:
        raise Refusal(f"{path}: subcircuit {inside} is not closed")
    if not seen:
        raise Refusal(f"{path}: no subcircuit {CELL}")
    if not found:
        raise Refusal(f"{path}: no {MODEL} has its top plate on {NET} in {CELL}")
    return found


def deck(devices, header):
    lines = [f"{CELL} timing capacitance at {NET}", f".include {header}", "vtop top 0 dc 0 ac 1"]
    for index, device in enumerate(devices):
        parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        lines.append(f"xmim{index} top 0 {MODEL} {parameters}")
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let farads = real(-imag(i(vtop))/(2*pi*frequency))",
        "print farads",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(devices, header, folder):
    path = os.path.join(folder, "cap.sp")
    with open(path, "w") as handle:
        handle.write(deck(devices, header))
    try:
        result = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise Refusal("ngspice is not installed")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "cap.log"), "w") as handle:
        handle.write(log)

    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise Refusal(f"ngspice failed: {errors[0] if errors else 'exit ' + str(result.returncode)}")
    match = re.search(r"^farads\s*=\s*(\S+)", log, re.M)
    if not match:
        raise Refusal("ngspice printed no capacitance")
    farads = float(match.group(1).split(",")[0])
    if not farads > 0:
        raise Refusal(f"capacitance {farads} is not positive")
    return farads


def measure(netlist, header, folder):
    if not netlist:
        raise Refusal("SIGNOFF_NETLIST is not set")
    if not header:
        raise Refusal("SIGNOFF_HEADER is not set")
    if not os.path.isfile(header):
        raise Refusal(f"no header {header}")
    devices = mims(netlist)
    return devices, simulate(devices, os.path.abspath(header), folder)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise Refusal("SIGNOFF_DIR is not set")
        devices, farads = measure(os.environ.get("SIGNOFF_NETLIST"), os.environ.get("SIGNOFF_HEADER"), folder)
    except Refusal as error:
        print(f"cap: {error}", file=sys.stderr)
        return 1
    for device in devices:
        sizes = " ".join(f"{key}={value}" for key, value in device.parameters.items())
        print(f"{device.name} on {device.nodes[0]}: {sizes}", file=sys.stderr)
    print(f"c_ff = {farads * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
