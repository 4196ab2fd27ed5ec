"""Device area of the channel from its SPICE cells"""
import argparse
import re
from collections import defaultdict
from pathlib import Path

from meas.wrdata import MeasureError

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
UNITS = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def length_um(text):
    # accept 2u, 0.5u, 120n and plain micrometres
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([a-z]?)", text.strip().lower())
    if not match or match.group(2) not in UNITS:
        raise MeasureError(f"cannot read the length {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def read_cells(paths):
    """Instances and parameter defaults of every subcircuit in the given netlists.

    Returns {subcircuit: [(model, {parameter: text})]} and {subcircuit: {parameter: um}}.
    """
    cells = {}
    defaults = {}
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1].lower()
                cells[current] = []
                defaults[current] = {key.lower(): length_um(text) for key, text in
                                     (field.split("=", 1) for field in fields[2:] if "=" in field)}
            elif fields[0].lower() == ".ends":
                current = None
            elif current is not None and fields[0][0].lower() == "x":
                words = [field for field in fields[1:] if "=" not in field]
                parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
                cells[current].append((words[-1].lower(), parameters))
    return cells, defaults


def device_area(model, parameters, defaults):
    # resolve {name} and {a-b*name} from the subcircuit's defaults
    def value(key):
        text = parameters.get(key)
        if text is None:
            raise MeasureError(f"{model} has no {key}")
        if text.startswith("{"):
            expression = text.strip("{}")
            for name, number in defaults.items():
                expression = re.sub(rf"\b{name}\b", str(number), expression)
            expression = re.sub(r"([0-9.]+)u\b", r"\1", expression)
            if not re.fullmatch(r"[0-9.+\-*/ ()e]+", expression):
                raise MeasureError(f"cannot evaluate {text!r}")
            return float(eval(expression))
        return length_um(text)
    return value("w") * value("l")


def area_by_kind(cells, defaults, top, values=None):
    """Summed W x L of every device under top, by device model, in um2."""
    if top not in cells:
        raise MeasureError(f"no subcircuit {top}")
    values = dict(defaults[top]) if values is None else values
    totals = defaultdict(float)
    for model, parameters in cells[top]:
        if model in DEVICES:
            totals[model] += device_area(model, parameters, values)
        elif model in cells:
            inner = dict(defaults[model])
            inner.update({key: length_um(text) for key, text in parameters.items()
                          if not text.startswith("{")})
            for kind, area in area_by_kind(cells, defaults, model, inner).items():
                totals[kind] += area
        else:
            raise MeasureError(f"{top} uses {model}, which no cell defines")
    return dict(totals)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top")
    parser.add_argument("cells", nargs="+", type=Path)
    arguments = parser.parse_args()
    cells, defaults = read_cells(arguments.cells)
    totals = area_by_kind(cells, defaults, arguments.top.lower())
    for kind, area in sorted(totals.items()):
        print(f"{kind}_um2 = {area:.1f}")
    print(f"devices_um2 = {sum(totals.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"area: {error}")
