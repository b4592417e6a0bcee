"""Trim loop margin of the bias bench"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
START = 'echo "bias: trim loop margin'
POINTS = [(0, 0.5), (0, 1.2), (15, 0.5), (15, 1.2)]
SUPPLY = 1.8

# Synthetic loop: amplifier into 1 MOhm || 1 pF, then two stages of 1 mS into 1 kOhm with poles at
# 50 and 80 MHz, so the return ratio is gm x 1e6 at DC
R_AMP, C_AMP = 1e6, 1e-12
STAGES = ((1e-3, 1e3, 50e6), (1e-3, 1e3, 80e6))

NETLIST = """* Synthetic trim loop
Vdd vdd 0 {supply}
Vctrl vctrl 0 0.85
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xbias vctrl b3 synthetic_loop
Itest 0 xbias.amp dc 0 ac 1
Chold xbias.rep 0 1e-18
.subckt synthetic_loop vctrl b3
Bamp amp 0 I = {gm}*v(rep)
Ramp amp 0 {r_amp}
Camp amp 0 {c_amp}
Bfirst 0 x I = {g1}*v(amp)
Rfirst x 0 {r1}
Cfirst x 0 {c1}
Bsecond 0 rep I = {g2}*v(x)
Rsecond rep 0 {r2}
Csecond rep 0 {c2}
.ends
.control
set num_threads=1
op
let supply = v(vdd)
set supply_v = "$&supply"
{measure}
.endc
.end
"""


def measure_section():
    """The bench's own margin measurement, from its first line to the end of the control block."""
    text = BENCH.read_text()
    start = text.find(START)
    end = text.find(".endc", start)
    if start < 0 or end < 0:
        raise AssertionError(f"{BENCH} holds no trim loop margin section")
    return text[start:end]


def run(gm_expression, folder):
    stage_values = {}
    for name, (conductance, resistance, pole) in zip(("1", "2"), STAGES):
        stage_values[f"g{name}"] = conductance
        stage_values[f"r{name}"] = resistance
        stage_values[f"c{name}"] = 1 / (2 * np.pi * pole * resistance)
    deck = NETLIST.format(supply=SUPPLY, gm=gm_expression, r_amp=R_AMP, c_amp=C_AMP,
                          measure=measure_section(), **stage_values)
    path = Path(folder) / "margin.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    return done.stdout + done.stderr


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if len(found) != 1:
        raise AssertionError(f"{name} printed {len(found)} times")
    return float(found[0])


def expected_margin(gm):
    """Phase margin of gm x Z_amp x the two stages, from the closed form."""
    frequency = np.logspace(5, 10, 200001)
    omega = 2j * np.pi * frequency
    ratio = gm * R_AMP / (1 + omega * R_AMP * C_AMP)
    for conductance, resistance, pole in STAGES:
        ratio = ratio * conductance * resistance / (1 + omega / (2 * np.pi * pole))
    unity = np.argmax(np.abs(ratio) < 1)
    return 180 + np.degrees(np.unwrap(np.angle(ratio)))[unity]


def gm_at(code, vctrl, rising):
    bit = SUPPLY if code else 0.0
    if rising:
        return 1e-4 * (1 + vctrl) * (1 + bit / SUPPLY)
    return 1e-4 * (2.2 - vctrl) * (2 - bit / SUPPLY)


@pytest.mark.parametrize("rising", [True, False])
def test_margin_matches_the_closed_form_and_keeps_the_least(rising, tmp_path):
    print(f"running the margin section on a synthetic loop, gain {'rising' if rising else 'falling'}")
    if rising:
        expression = "1e-4*(1 + v(vctrl))*(1 + v(b3)/1.8)"
    else:
        expression = "1e-4*(2.2 - v(vctrl))*(2 - v(b3)/1.8)"
    log = run(expression, tmp_path)

    # Compare each point with the closed form
    margins = {}
    for code, vctrl in POINTS:
        name = f"trim_margin_code{code}_{round(vctrl * 1000)}mv_deg"
        margins[(code, vctrl)] = printed(log, name)
        assert margins[(code, vctrl)] == pytest.approx(expected_margin(gm_at(code, vctrl, rising)), abs=0.5)

    # Check that the least one is reported, wherever it falls
    worst = min(margins, key=margins.get)
    assert worst == ((15, 1.2) if rising else (0, 0.5))
    assert printed(log, "trim_margin_deg") == pytest.approx(margins[worst], abs=1e-3)
    assert len(set(round(value, 1) for value in margins.values())) == len(POINTS)


def test_loop_without_unity_gain_fails(tmp_path):
    print("running the margin section on a loop whose gain never reaches one")
    log = run("1e-7", tmp_path)
    assert re.search(r"^Error", log, re.M)
    assert not re.search(r"^trim_margin_deg\s*=", log, re.M)


def test_missing_section_fails(tmp_path, monkeypatch):
    print("reading a bench without the margin section")
    truncated = tmp_path / "bias.sp"
    truncated.write_text(BENCH.read_text().split(START)[0])
    monkeypatch.setattr(sys.modules[__name__], "BENCH", truncated)
    with pytest.raises(AssertionError, match="no trim loop margin section"):
        measure_section()
