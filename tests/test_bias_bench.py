"""Trim loop margin and power-up settling of the bias bench"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
START = 'echo "bias: trim loop margin'
POWERUP_START = 'echo "bias: power-up'
POWERUP_STEP = 20e-9
POWERUP_RUN = 20e-6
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


def bench_section(first_line, name):
    """One of the bench's measurements, from its first line to the end of the control block."""
    text = BENCH.read_text()
    start = text.find(first_line)
    end = text.find(".endc", start)
    if start < 0 or end < 0:
        raise AssertionError(f"{BENCH} holds no {name} section")
    return text[start:end]


def measure_section():
    return bench_section(START, "trim loop margin")


def run_deck(deck, folder, name):
    path = Path(folder) / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    return done.stdout + done.stderr


def run(gm_expression, folder):
    stage_values = {}
    for name, (conductance, resistance, pole) in zip(("1", "2"), STAGES):
        stage_values[f"g{name}"] = conductance
        stage_values[f"r{name}"] = resistance
        stage_values[f"c{name}"] = 1 / (2 * np.pi * pole * resistance)
    deck = NETLIST.format(supply=SUPPLY, gm=gm_expression, r_amp=R_AMP, c_amp=C_AMP,
                          measure=measure_section(), **stage_values)
    return run_deck(deck, folder, "margin.sp")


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


# Synthetic bias: the probe tail follows an RC node from zero after the supply step, and scales with
# code 8, vctrl, ring_en and the replica kick, whose late steps show any source left as in the
# earlier runs
POWERUP_NETLIST = """* Synthetic power-up
Vdd vdd 0 1.8
Vctrl vctrl 0 dc 0.85 pwl(0 0.81 15u 0.81 15.1u 0.87)
Vb0 b0 0 1.8
Vb1 b1 0 1.8
Vb2 b2 0 1.8
Vb3 b3 0 0
Ven en_source 0 pwl(0 1.8 15u 1.8 15.1u 0 16u 0 16.1u 1.8)
Ikick 0 rep dc 0 pwl(0 0 15u 0 15.1u 0.1u)
Rrep rep 0 1k
Vsource source 0 1
Rslow source slow {resistance}
Cslow slow 0 1n
Vprobe probe_drain 0 0.8
Bprobe probe_drain 0 I = 100u*v(slow)*v(b3)/1.8*v(vctrl)/0.81*v(en_source)/1.8*(1 + v(rep)/1e-4)
.control
set num_threads=1
set supply_v = 1.8
set preset_v = 0.81
{measure}
.endc
.end
"""


def run_powerup(folder, tau):
    deck = POWERUP_NETLIST.format(resistance=tau / 1e-9, measure=bench_section(POWERUP_START, "power-up"))
    return run_deck(deck, folder, "powerup.sp")


def expected_settle_us(tau):
    """Last time the RC tail is 1% off its value at the end of the 20 us run."""
    return -tau * math.log(0.01 + 0.99 * math.exp(-POWERUP_RUN / tau)) * 1e6


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_settling_matches_the_exponential(tau, tmp_path):
    print(f"running the power-up section on a tail that rises with a {tau * 1e6:g} us time constant")
    log = run_powerup(tmp_path, tau)
    settle = printed(log, "powerup_settle_us")
    assert settle == pytest.approx(expected_settle_us(tau), abs=2 * POWERUP_STEP * 1e6)


def test_tail_still_rising_reads_late(tmp_path):
    print("running the power-up section on a tail still rising at the end of the run")
    log = run_powerup(tmp_path, 20e-6)
    settle = printed(log, "powerup_settle_us")
    assert settle == pytest.approx(expected_settle_us(20e-6), abs=2 * POWERUP_STEP * 1e6)
    assert settle > 19


@pytest.mark.parametrize("first_line, name", [(START, "trim loop margin"), (POWERUP_START, "power-up")])
def test_missing_section_fails(first_line, name, tmp_path, monkeypatch):
    print(f"reading a bench without the {name} section")
    truncated = tmp_path / "bias.sp"
    truncated.write_text(BENCH.read_text().split(first_line)[0])
    monkeypatch.setattr(sys.modules[__name__], "BENCH", truncated)
    with pytest.raises(AssertionError, match=f"no {name} section"):
        bench_section(first_line, name)
