"""Saturation margins (Vds - Vdsat) of every MOSFET from ngspice operating-point prints."""
import argparse
import fnmatch
import math
import os
import re
from collections import namedtuple

from gisanode.cli import resolve, run
from gisanode.errors import MeasureError

MARKER = "gisanode-margins"
PARAMS = ("vds", "vgs", "vdsat", "vth", "id")
MODEL_PREFIX = "sky130_fd_pr__"
FET = re.compile(r"sky130_fd_pr__(?:special_)?[np]fet_\w+")
VALUE = re.compile(r"^@m\.(?P<device>\S+)\[(?P<param>\w+)\]\s*=\s*(?P<value>\S+)\s*$")

Device = namedtuple("Device", "path model vds vgs vdsat vth id")


def full_model(model):
    """sky130_fd_pr__nfet_01v8 from nfet_01v8 or from the full name, lower case."""
    model = model.lower()
    return model if model.startswith(MODEL_PREFIX) else MODEL_PREFIX + model


def control_lines(devices, path="margins.txt"):
    """ngspice control lines, to follow `op`, that write each device's operating point to `path`.

    devices: (instance path, model) pairs such as ("xch.xamp.xm1", "nfet_01v8"). Each device gets a marker
    line and one print of its BSIM4 quantities, so a device that ngspice cannot find leaves a marker
    without values, which parse_log() rejects.
    """
    lines = []
    for number, (instance, model) in enumerate(devices):
        instance, model = instance.lower(), full_model(model)
        name = f"@m.{instance}.m{model}"
        lines.append(f"echo {MARKER} {instance} {model} {'>' if number == 0 else '>>'} {path}")
        lines.append("print " + " ".join(f"{name}[{param}]" for param in PARAMS) + f" >> {path}")
    if not lines:
        raise MeasureError("no devices to print")
    return lines


def _logical_lines(path, title, seen):
    real = os.path.realpath(path)
    if real in seen:
        raise MeasureError(f"{path} is included twice")
    seen.add(real)
    try:
        with open(path, encoding="utf-8") as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if title:
        raw = raw[1:]
    lines, control = [], False
    for text in raw:
        text = re.split(r"(?:^|\s)[$;]", text.strip(), maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word == ".control":
            control = True
        if control:
            control = word != ".endc"
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: a continuation line without a line to continue")
            lines[-1] += " " + text[1:]
        elif word in (".include", ".inc"):
            name = text.split(None, 1)[1].strip().strip("'\"")
            lines.extend(_logical_lines(os.path.join(os.path.dirname(path), name), False, seen))
        else:
            lines.append(text)
    return lines


def _tokens(line):
    line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group(0)), line)
    line = re.sub(r"\s*=\s*", "=", line)
    return [token for token in line.lower().split() if "=" not in token and token != "params:"]


def devices_from_netlist(path):
    """(instance path, model) of every SKY130 MOSFET reachable from the top level of a deck, in deck order.

    Follows .include files and subcircuits; the PDK's .lib is not read, so any other undefined
    subcircuit is an error.
    """
    lines = _logical_lines(path, True, set())
    subckts, top, stack = {}, [], []
    for line in lines:
        tokens = _tokens(line)
        if not tokens:
            continue
        if tokens[0] == ".end":
            break
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            stack.append(tokens[1])
            subckts[tokens[1]] = []
        elif tokens[0] == ".ends":
            if not stack:
                raise MeasureError(f"{path}: .ends without .subckt")
            stack.pop()
        elif tokens[0].startswith("x"):
            if len(tokens) < 2:
                raise MeasureError(f"{path}: instance {tokens[0]} names no subcircuit")
            (subckts[stack[-1]] if stack else top).append((tokens[0], tokens[-1]))
    if stack:
        raise MeasureError(f"{path}: .subckt {stack[-1]} is not closed")

    found = []

    def walk(instances, prefix, depth):
        if depth > 50:
            raise MeasureError(f"{path}: subcircuits nest more than 50 deep")
        for name, cell in instances:
            here = prefix + name
            if FET.fullmatch(cell):
                found.append((here, cell))
            elif cell in subckts:
                walk(subckts[cell], here + ".", depth + 1)
            elif not cell.startswith(MODEL_PREFIX):
                raise MeasureError(f"{path}: subcircuit {cell} of {here} is not defined")

    walk(top, "", 0)
    if not found:
        raise MeasureError(f"{path}: no SKY130 MOSFET found")
    return found


def _value_line(line, path, number):
    """(instance, model), param and value of a `@m.<path>.m<model>[param] = value` line, or None."""
    match = VALUE.match(line.strip())
    if not match:
        return None
    instance, _, leaf = match.group("device").lower().rpartition(".")
    if not instance or not leaf.startswith("m" + MODEL_PREFIX):
        raise MeasureError(f"{path}:{number}: not a SKY130 device name: {match.group('device')}")
    param = match.group("param").lower()
    try:
        value = float(match.group("value"))
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number: {match.group('value')!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {param} is {value}")
    return (instance, leaf[1:]), param, value


def parse_log(text, path="<text>"):
    """Devices from ngspice output holding `print @m.<path>.m<model>[param]` lines and optional markers.

    A marker line names a device that must have every quantity of PARAMS; so must any device printed.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words[:1] == [MARKER]:
            if len(words) != 3:
                raise MeasureError(f"{path}:{number}: garbled marker line")
            values.setdefault((words[1].lower(), full_model(words[2])), {})
            continue
        found = _value_line(line, path, number)
        if found:
            key, param, value = found
            values.setdefault(key, {})[param] = value
    if not values:
        raise MeasureError(f"{path}: no device operating points found")
    devices = []
    for (instance, model), quantities in values.items():
        missing = [param for param in PARAMS if param not in quantities]
        if missing:
            raise MeasureError(f"{path}: {instance} ({model}) lacks {', '.join(missing)}; ngspice may not have found it")
        devices.append(Device(instance, model, *(quantities[param] for param in PARAMS)))
    return devices


def margin(device):
    """Vds - Vdsat in volts, in ngspice's sign-normalized convention (see the note in report())."""
    if device.vdsat < 0:
        raise MeasureError(f"{device.path}: negative vdsat {device.vdsat:g}; unknown sign convention")
    return abs(device.vds) - device.vdsat


def polarity(device):
    return "p" if "pfet" in device.model else "n"


def matches(device, patterns):
    """Whether the device's instance path matches one of the fnmatch patterns, in lower case."""
    return any(fnmatch.fnmatchcase(device.path, pattern.lower()) for pattern in patterns)


def report(devices, threshold_v=0.05, triode=(), filters=(), overdrive_v=0.1):
    """Rows (device, margin V, checked, flagged) and the figures.

    ngspice's BSIM4 reports vds, vgs and vth multiplied by the device type, so a pfet conducting from
    source to drain shows positive vds and vgs, like an nfet; vdsat is positive for both. The margin
    is therefore |vds| - vdsat for either type; a negative vds means source and drain are swapped.
    Devices matching a `triode` pattern (fnmatch on the instance path) are listed but not checked.
    Devices matching a `filters` pattern are MOS resistors of a bias filter: they are not checked for
    saturation, and are flagged when their overdrive vgs - vth is below overdrive_v.
    """
    devices = list(devices)
    for pattern in filters:
        if not any(matches(device, [pattern]) for device in devices):
            raise MeasureError(f"filter pattern {pattern!r} matches no device")
    rows = []
    for device in devices:
        value = margin(device)
        if matches(device, filters):
            rows.append((device, value, False, device.vgs - device.vth < overdrive_v))
            continue
        checked = not matches(device, triode)
        rows.append((device, value, checked, checked and value < threshold_v))
    checked = [row for row in rows if row[2]]
    if not checked:
        raise MeasureError("every device is exempted as triode; no margin to report")
    figures = {
        "devices": len(rows),
        "checked": len(checked),
        "flagged": sum(row[3] for row in rows),
        "min_margin_mv": 1e3 * min(row[1] for row in checked),
    }
    resistors = [row[0] for row in rows if matches(row[0], filters)]
    if resistors:
        figures["filters"] = len(resistors)
        figures["min_filter_overdrive_mv"] = 1e3 * min(device.vgs - device.vth for device in resistors)
    return rows, figures


def table(rows, threshold_v, filters=(), overdrive_v=0.1):
    head = f"{'device':<32} {'type':<4} {'vds':>8} {'vdsat':>8} {'margin':>8} {'vgs-vth':>8} {'id':>10}  note"
    lines = [head]
    for device, value, checked, flagged in rows:
        notes = []
        resistor = matches(device, filters)
        if flagged:
            limit = f"overdrive < {1e3 * overdrive_v:g}" if resistor else f"< {1e3 * threshold_v:g}"
            notes.append(f"LOW ({limit} mV)")
        if resistor:
            notes.append("filter resistor, overdrive checked")
        elif not checked:
            notes.append("triode, not checked")
        if device.vds < 0:
            notes.append("reversed")
        lines.append(f"{device.path:<32} {polarity(device):<4} {device.vds:8.4f} {device.vdsat:8.4f} {value:8.4f} "
                     f"{device.vgs - device.vth:8.4f} {device.id:10.3e}  {', '.join(notes)}".rstrip())
    return "\n".join(lines) + "\n"


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.margins", description=__doc__,
                                epilog="A relative LOG is read from $SIGNOFF_DIR when that is set.")
    p.add_argument("log", metavar="LOG", nargs="?", help="file written by the control lines (or ngspice output with the prints)")
    p.add_argument("--threshold-mv", type=float, default=50.0, help="flag checked devices whose margin is below this, mV (50)")
    p.add_argument("--triode", action="append", default=[], metavar="GLOB",
                   help="instance paths meant to work in triode, not checked (repeatable), e.g. 'xch.xfb.*'")
    p.add_argument("--filter", action="append", default=[], metavar="GLOB",
                   help="MOS resistors of a bias filter, flagged below the overdrive limit (repeatable)")
    p.add_argument("--overdrive-mv", type=float, default=100.0, help="least vgs - vth of a filter resistor, mV (100)")
    p.add_argument("--table", action="store_true", help="print a table of every device instead of the figures")
    p.add_argument("--control", metavar="NETLIST", help="print the control lines for every MOSFET of NETLIST instead")
    p.add_argument("--to", default="margins.txt", help="file the control lines write, as ngspice sees it (margins.txt)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if args.control:
        if args.log:
            raise MeasureError("give either LOG or --control NETLIST")
        return "\n".join(control_lines(devices_from_netlist(args.control), args.to)) + "\n"
    if not args.log:
        raise MeasureError("no LOG given")
    path = resolve(args.log)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows, figures = report(parse_log(text, path), args.threshold_mv / 1e3, args.triode, args.filter,
                           args.overdrive_mv / 1e3)
    if args.table:
        return table(rows, args.threshold_mv / 1e3, args.filter, args.overdrive_mv / 1e3)
    return figures


if __name__ == "__main__":
    run("gisanode.margins", main)
