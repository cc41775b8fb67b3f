"""Magic's extraction of a drawn leaf with the parallel fingers of each MOS device merged into one
multi-finger device: the same nets, total width, junction areas and wiring capacitance, and a
tenth of the devices, which is what ngspice spends most of a short run setting up.

    python3 layout/merge_fingers.py build/extracted/yelta_core.spice build/merged/yelta_core.spice
"""
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# parameters that add up over parallel fingers; every other one must be equal to merge
ADDED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


class MergeError(Exception):
    pass


def number(text, where):
    match = VALUE.match(text)
    if not match:
        raise MergeError(f"{where}: {text} is no number")
    return float(match.group(1)) * SCALE[match.group(2)]


def metres(value):
    return f"{value * 1e6:.6g}u"


def square_metres(value):
    return f"{value * 1e12:.6g}p"


class Device:
    def __init__(self, line, where):
        words = line.split()
        if len(words) < 7 or "=" in "".join(words[1:6]):
            raise MergeError(f"{where}: a MOS device needs four nets and a model: {line}")
        self.name, self.drain, self.gate, self.source, self.bulk, self.model = words[:6]
        self.params = {}
        for word in words[6:]:
            key, sep, value = word.partition("=")
            if not sep or not key or not value:
                raise MergeError(f"{where}: {word} is no parameter")
            self.params[key.lower()] = value
        if "m" in self.params:
            raise MergeError(f"{where}: m= on a finger is not merged")
        missing = [key for key in ("w", "l") if key not in self.params]
        if missing:
            raise MergeError(f"{where}: {self.name} has no {' or '.join(missing)}")
        self.where = where
        self.fingers = int(number(self.params.pop("ng", "1"), where))
        self.added = {key: number(self.params.pop(key), where) if key in self.params else None
                      for key in ADDED}
        if self.added["w"] is None:
            raise MergeError(f"{where}: {self.name} has no w")

    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, ends, self.gate, self.bulk, tuple(sorted(self.params.items())))

    def join(self, other):
        # a finger drawn the other way round brings its drain junction to this source
        swapped = other.drain != self.drain
        for key in ADDED:
            into = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
            if (self.added[into] is None) != (other.added[key] is None):
                raise MergeError(f"{other.where}: {other.name} and {self.name} differ in giving {key}")
            if other.added[key] is not None:
                self.added[into] += other.added[key]
        self.fingers += other.fingers

    def text(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for key in ADDED:
            value = self.added[key]
            if value is not None:
                words.append(f"{key}={square_metres(value) if key in ('ad', 'as') else metres(value)}")
        words += [f"{key}={value}" for key, value in self.params.items()]
        words.append(f"ng={self.fingers}")
        return " ".join(words)


def merge(text, source="netlist"):
    lines = text.splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        raise MergeError(f"{source}: the first line does not say the netlist is Magic's extraction")
    out, devices, order, inside, ended, merged = [], {}, [], False, False, 0
    for number_, line in enumerate(lines, 1):
        where = f"{source}:{number_}"
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if inside:
                raise MergeError(f"{where}: a .subckt inside a .subckt")
            inside = True
        elif words and words[0].lower() == ".ends":
            if not inside:
                raise MergeError(f"{where}: .ends without .subckt")
            out += [devices[key].text() for key in order]
            devices, order, inside, ended = {}, [], False, True
        elif inside and len(words) > 5 and words[5] in MOS:
            device = Device(line, where)
            key = device.key()
            if key in devices:
                devices[key].join(device)
                merged += 1
                continue
            devices[key] = device
            order.append(key)
            continue
        elif inside and words and words[0][0] in "Xx" and any(model in words for model in MOS):
            raise MergeError(f"{where}: a MOS device that is not in the form NAME D G S B MODEL: {line}")
        out.append(line)
    if inside or not ended:
        raise MergeError(f"{source}: the netlist ends inside its .subckt, or has none")
    out[0] = f"{lines[0]}, parallel fingers merged by layout/merge_fingers.py"
    return "\n".join(out) + "\n", merged


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py MAGIC_NETLIST OUTPUT")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        raise SystemExit(f"{source} is missing: run signoff extract first")
    try:
        text, merged = merge(source.read_text(), str(source))
    except MergeError as error:
        raise SystemExit(f"merge_fingers: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {merged} fingers merged into their devices")


if __name__ == "__main__":
    main(sys.argv)
