import os
import shutil
import subprocess
import sys

import pytest

from gisanode import margins
from gisanode.errors import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CIRCUIT = os.path.join(CASES, "margins_circuit.sp")
OUTPUT = os.path.join(CASES, "margins_op.txt")
LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
DEVICES = [("xch.xin", NFET), ("xch.xload", PFET), ("xch.xbias.xm1", NFET), ("xsw", NFET), ("xpsw", PFET), ("xrev", NFET)]


def committed():
    with open(OUTPUT) as handle:
        return {device.path: device for device in margins.parse_log(handle.read(), OUTPUT)}


def entry(path, model, vds, vdsat, vgs=0.8, vth=0.5, current=1e-6):
    name = f"@m.{path}.m{model}"
    values = dict(vds=vds, vgs=vgs, vdsat=vdsat, vth=vth, id=current)
    return f"{margins.MARKER} {path} {model}\n" + "".join(f"{name}[{key}] = {value:e}\n" for key, value in values.items())


def test_devices_of_the_committed_circuit():
    assert margins.devices_from_netlist(CIRCUIT) == DEVICES


def test_committed_output_has_every_device_with_ngspice_signs():
    devices = committed()
    assert [(d.path, d.model) for d in devices.values()] == DEVICES
    load, switch, reverse = devices["xch.xload"], devices["xpsw"], devices["xrev"]
    # a pfet conducting from source to drain: ngspice reports vds and vgs positive, like an nfet's
    assert load.vds == pytest.approx(0.8999645) and load.vgs == pytest.approx(0.8999823) and load.vdsat > 0
    assert switch.vds == pytest.approx(0.01738782) and switch.vgs == pytest.approx(1.798694)
    # the nfet whose drain is 0.3 V below its source
    assert reverse.vds == pytest.approx(-0.283880)


def test_margins_of_the_committed_output():
    devices = committed()
    expected = {
        "xch.xin": 0.8997062 - 0.09500265,
        "xch.xload": 0.8999645 - 0.05800902,
        "xch.xbias.xm1": 0.7838470 - 0.1802184,
        "xsw": 0.01654531 - 0.3526362,
        "xpsw": 0.01738782 - 0.6677269,
        "xrev": 0.283880 - 0.6357168,
    }
    for path, value in expected.items():
        assert margins.margin(devices[path]) == pytest.approx(value, abs=1e-9), path


def test_report_flags_the_triode_devices():
    rows, figures = margins.report(committed().values())
    assert figures == {"devices": 6, "checked": 6, "flagged": 3, "min_margin_mv": pytest.approx(-650.33908)}
    assert [row[0].path for row in rows if row[3]] == ["xsw", "xpsw", "xrev"]


def test_devices_meant_for_triode_are_not_checked():
    rows, figures = margins.report(committed().values(), triode=["x*sw", "XREV"])
    assert figures == {"devices": 6, "checked": 3, "flagged": 0, "min_margin_mv": pytest.approx(603.6286)}
    rows, figures = margins.report(committed().values(), threshold_v=0.7, triode=["x*sw", "xrev"])
    assert [row[0].path for row in rows if row[3]] == ["xch.xbias.xm1"]
    with pytest.raises(MeasureError, match="every device"):
        margins.report(committed().values(), triode=["*"])


@pytest.mark.parametrize("order", [(0.25, 0.04), (0.04, 0.25)])
def test_filter_resistor_overdrive_in_either_order(order):
    text = (entry("xsat", NFET, 0.5, 0.1) + entry("xr1", NFET, 0.0, 0.3, vgs=0.5 + order[0], vth=0.5)
            + entry("xr2", PFET, 0.0, 0.3, vgs=0.45 + order[1], vth=0.45))
    rows, figures = margins.report(margins.parse_log(text), filters=["xr*"])
    assert figures["filters"] == 2 and figures["checked"] == 1
    assert figures["min_filter_overdrive_mv"] == pytest.approx(40.0)
    assert [row[0].path for row in rows if row[3]] == ["xr1" if order[0] < order[1] else "xr2"]
    # a resistor on a negative overdrive, as a swapped gate would give, is flagged too
    text = entry("xsat", NFET, 0.5, 0.1) + entry("xr1", NFET, 0.0, 0.3, vgs=0.3, vth=0.5)
    rows, figures = margins.report(margins.parse_log(text), filters=["xr1"])
    assert figures["min_filter_overdrive_mv"] == pytest.approx(-200.0) and figures["flagged"] == 1


def test_a_filter_pattern_that_matches_nothing_fails():
    with pytest.raises(MeasureError, match="matches no device"):
        margins.report(committed().values(), filters=["xch.xcsa.xr*"])


@pytest.mark.parametrize("order", [(0.12, 0.03), (0.03, 0.12)])
def test_smallest_margin_in_either_order(order):
    text = entry("xa", NFET, 0.2, 0.2 - order[0]) + entry("xb", PFET, 0.3, 0.3 - order[1])
    rows, figures = margins.report(margins.parse_log(text))
    assert figures["min_margin_mv"] == pytest.approx(30.0)
    assert figures["flagged"] == 1
    assert [row[0].path for row in rows if row[3]] == ["xa" if order[0] < order[1] else "xb"]


def test_reversed_device_margin_uses_the_size_of_vds():
    (device,) = margins.parse_log(entry("xa", NFET, -0.4, 0.1))
    assert margins.margin(device) == pytest.approx(0.3)


@pytest.mark.parametrize("text, message", [
    ("", "no device"),
    ("Circuit: nothing\n", "no device"),
    (f"{margins.MARKER} xa {NFET}\n", "lacks vds, vgs, vdsat, vth, id"),
    (entry("xa", NFET, 0.5, 0.1).replace("[vth]", "[vt]"), "lacks vth"),
    (entry("xa", NFET, 0.5, 0.1).replace("1.000000e-06", "nan"), "id is nan"),
    (entry("xa", NFET, 0.5, 0.1).replace("1.000000e-06", "1.0e-6x"), "not a number"),
    (f"{margins.MARKER} xa\n", "garbled marker"),
    ("@m.xa.mfoo[vds] = 1\n", "not a SKY130 device"),
])
def test_bad_logs_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        margins.parse_log(text)


def test_negative_vdsat_fails():
    (device,) = margins.parse_log(entry("xa", PFET, -0.5, -0.1))
    with pytest.raises(MeasureError, match="negative vdsat"):
        margins.margin(device)


def test_control_lines():
    lines = margins.control_lines([("XCH.XAMP.XM1", "nfet_01v8"), ("xch.xm2", PFET)], "run/op.txt")
    assert lines[0] == f"echo {margins.MARKER} xch.xamp.xm1 {NFET} > run/op.txt"
    assert lines[1] == "print " + " ".join(f"@m.xch.xamp.xm1.m{NFET}[{p}]" for p in ("vds", "vgs", "vdsat", "vth", "id")) + " >> run/op.txt"
    assert lines[2] == f"echo {margins.MARKER} xch.xm2 {PFET} >> run/op.txt"
    assert lines[3].startswith(f"print @m.xch.xm2.m{PFET}[vds] ") and lines[3].endswith(" >> run/op.txt")
    assert len(lines) == 4
    with pytest.raises(MeasureError):
        margins.control_lines([])


def test_netlist_with_includes_continuations_and_parameters(tmp_path):
    (tmp_path / "cells.sp").write_text(
        ".subckt pair a b vdd\n"
        "XM1 a b 0 0 sky130_fd_pr__nfet_01v8_lvt\n+ W = {2 * wn} L=0.5 ; a comment\n"
        "XM2 a b vdd vdd sky130_fd_pr__pfet_01v8 params: W=4 L=0.5\n"
        "XR a b sky130_fd_pr__res_xhigh_po_0p35 L=10\n"
        ".ends pair\n")
    (tmp_path / "top.sp").write_text(
        "title line XIGNORED a b missing_cell\n"
        ".include cells.sp\n"
        ".lib /somewhere/sky130.lib.spice tt\n"
        ".param wn=1\n"
        "X1 a b vdd pair\n"
        "* XCOMMENT a b pair\n"
        ".control\nXNOT_AN_INSTANCE a b pair\n.endc\n"
        "x2 a b vdd pair $ second\n"
        ".end\n")
    assert margins.devices_from_netlist(str(tmp_path / "top.sp")) == [
        ("x1.xm1", "sky130_fd_pr__nfet_01v8_lvt"), ("x1.xm2", PFET),
        ("x2.xm1", "sky130_fd_pr__nfet_01v8_lvt"), ("x2.xm2", PFET)]


def test_netlist_with_an_undefined_cell_fails(tmp_path):
    (tmp_path / "top.sp").write_text("title\nX1 a b vdd pair\n.end\n")
    with pytest.raises(MeasureError, match="subcircuit pair of x1 is not defined"):
        margins.devices_from_netlist(str(tmp_path / "top.sp"))
    with pytest.raises(MeasureError, match="cannot read"):
        margins.devices_from_netlist(str(tmp_path / "absent.sp"))


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "gisanode.margins", *args], capture_output=True, text=True, env=env)


def test_command_figures_and_table(tmp_path):
    done = run(OUTPUT, "--triode", "x*sw", "--triode", "xrev")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "devices = 6\nchecked = 3\nflagged = 0\nmin_margin_mv = 603.629\n"
    shutil.copy(OUTPUT, tmp_path)
    (tmp_path / "run.log").write_text("No. of Data Rows : 1\n")
    done = run(os.path.basename(OUTPUT), "--table", env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line for line in done.stdout.splitlines()[1:]}
    assert "LOW" in rows["xpsw"] and "LOW" not in rows["xch.xload"] and "reversed" in rows["xrev"]
    assert rows["xpsw"].split()[1] == "p" and rows["xsw"].split()[1] == "n"


def test_command_control_lines():
    done = run("--control", CIRCUIT, "--to", "op.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == margins.control_lines(DEVICES, "op.txt")


def test_command_failures(tmp_path):
    done = run(str(tmp_path / "absent.txt"))
    assert done.returncode != 0 and done.stdout == "" and "cannot read" in done.stderr
    done = run(OUTPUT, "--control", CIRCUIT)
    assert done.returncode != 0 and "either LOG or --control" in done.stderr


def test_ngspice_writes_what_the_parser_reads(tmp_path):
    out = tmp_path / "op.txt"
    with open(CIRCUIT) as handle:
        circuit = handle.read()
    deck = tmp_path / "deck.sp"
    deck.write_text(circuit + f".lib {LIB} tt\n.control\nset num_threads=1\nop\n"
                    + "\n".join(margins.control_lines(margins.devices_from_netlist(CIRCUIT), str(out)))
                    + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    fresh = margins.parse_log(out.read_text(), str(out))
    reference = list(committed().values())
    assert [(d.path, d.model) for d in fresh] == [(d.path, d.model) for d in reference]
    for new, old in zip(fresh, reference):
        assert new.vds == pytest.approx(old.vds, rel=1e-5, abs=1e-9)
        assert new.vdsat == pytest.approx(old.vdsat, rel=1e-5, abs=1e-9)
