import os

import numpy as np
import pytest

from gisanode import wrdata
from gisanode.errors import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
GOOD = " time            v(out)          i(vsupply)\n 0.0e+00  5.0e-01 -1.0e-03\n 1.0e-09  4.9e-01 -1.1e-03\n 2.0e-09  4.8e-01 -1.2e-03\n"


def test_reads_named_columns():
    table = wrdata.parse(GOOD, scale="time")
    assert table.names == ["time", "v(out)", "i(vsupply)"]
    assert len(table) == 3
    np.testing.assert_array_equal(table.scale, [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(table["v(out)"], [0.5, 0.49, 0.48])
    np.testing.assert_array_equal(table["I(VSUPPLY)"], [-1e-3, -1.1e-3, -1.2e-3])


def test_reads_real_ngspice_file():
    table = wrdata.read(os.path.join(CASES, "wrdata_tran.txt"), require=["v(xrc.mid)", "v(out)", "i(vsupply)"], scale="time")
    assert len(table) == 78
    assert table.scale[-1] == pytest.approx(3e-6)
    # the 1 V pulse charges the RC: the inner node leads the output, and the source delivers current (negative)
    assert table["v(xrc.mid)"].max() > table["v(out)"].max() > 0.5
    assert table["i(vsupply)"].min() < 0


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n", "header"),
    (" time v(out) v(out)\n 0 1 1\n 1 2 2\n", "twice"),
    (" time v(out) time\n 0 1 0\n 1 2 1\n", "twice"),
    (" time v(out)\n 0 1\n 1 2 3\n", "3 values"),
    (" time v(out)\n 0 1\n 1\n", "1 values"),
    (" time v(out)\n 0 1\n 1 x2\n", "non-numeric"),
    (" time v(out)\n 0 1\n 1 1.0e-3.5\n", "non-numeric"),
    (" time v(out)\n 0 1\n 1 nan\n", "NaN"),
    (" time v(out)\n 0 1\n 1 -inf\n", "NaN"),
    (" time v(out)\n 0 1\n 1 1e999\n", "range"),
    (" time v(out)\n 0 1\n", "at least 2"),
    (" time v(out)\n", "at least 2"),
    (" time v(out)\n 0 1\n 2 1\n 1 1\n", "does not increase"),
    (" time v(out)\n 0 1\n 1 1\n 1 1\n", "does not increase"),
    (" time v(out)\n 0 1\n\n 1 1\n", "0 values"),
    (" frequency onoise_spectrum\n 1 1\n 2 1\n", "expected 'time'"),
])
def test_malformed_content_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.parse(text, scale="time")


def test_missing_requested_column_fails():
    with pytest.raises(MeasureError, match=r"no column v\(xch.amp\)"):
        wrdata.parse(GOOD, require=["v(out)", "v(xch.amp)"])
    with pytest.raises(MeasureError, match="no column"):
        wrdata.parse(GOOD)["v(in)"]


def test_trailing_blank_lines_are_allowed():
    assert len(wrdata.parse(GOOD + "\n\n")) == 3


def test_missing_and_binary_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read(str(tmp_path / "absent.txt"))
    binary = tmp_path / "binary.raw"
    binary.write_bytes(b"time v(out)\n\xff\xfe\x00\x01\n")
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read(str(binary))
