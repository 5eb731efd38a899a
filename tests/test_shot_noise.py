import os
import re
import subprocess

import pytest

NOISE_DECK = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "noise.sp")
ELECTRON = 1.602176634e-19


def shot_lines():
    with open(NOISE_DECK) as handle:
        lines = [line for line in handle.read().splitlines() if re.match(r"(rshot|vshot|fshot)\s", line)]
    assert len(lines) == 3, lines
    return lines


@pytest.mark.parametrize("temperature", [-40, 27, 85])
@pytest.mark.parametrize("leakage", [1e-9, 10e-9])
def test_noise_bench_leakage_carries_its_shot_noise(tmp_path, temperature, leakage):
    deck = "\n".join([
        "leakage shot noise of the noise bench",
        f".temp {temperature}",
        f".param ileak={leakage}",
        *shot_lines(),
        "rload in 0 1e15",
        "iprobe 0 in dc 0 ac 1",
        ".control",
        "noise v(in) iprobe dec 1 1k 1meg",
        "setplot noise1",
        "print inoise_spectrum[0]",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "shot.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "shot.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"inoise_spectrum\[0\]\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout
    assert float(found.group(1)) ** 2 == pytest.approx(2 * ELECTRON * leakage, rel=1e-3, abs=0)
