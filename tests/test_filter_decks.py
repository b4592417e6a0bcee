"""Measurements of the filter and follower decks"""

import re
from pathlib import Path

import pytest

from pigram import ngspice
from pigram.ngspice import SimulationError

BENCHES = Path(__file__).resolve().parents[1] / "benches"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)

# Probe stub: an instance whose c1 and rb nodes hold fixed levels
PROBE = """
.subckt probe c1v=0.85 offset=0
Vc1 c1 0 {c1v}
Vrb rb 0 {c1v + offset}
.ends probe
"""


def measured(folder, deck_name, circuit, name):
    """Run a bench's own control block on a synthetic circuit and return its printed figures."""
    text = (BENCHES / deck_name).read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = f"* synthetic {name}\n{circuit}\n{control}\n.end\n"
    print(f"running {deck_name} control block on {name}", flush=True)
    log = ngspice.run(deck, folder, name, minutes=1)
    return {key: float(value) for key, value in FIGURE.findall(log) if re.match(r"^[-+.\d]", value)}


# Follower deck

def follower_circuit(low_mv, high_mv, with_rb=True):
    # Offset linear in C1, low_mv at 0.5 V and high_mv at 1.2 V
    slope = (high_mv - low_mv) / 0.7 * 1e-3
    rb = f"Brb rb 0 V = v(c1) + {low_mv * 1e-3} + {slope} * (v(c1) - 0.5)" if with_rb else ""
    return f"""
.subckt stub mid
Ec1 c1 0 mid 0 1
{rb}
Rload c1 0 1meg
.ends stub
Vmid src_mid 0 0.85
Rmid src_mid mid 5k
Xfilter mid stub
Isource 0 icp_bias 25u
Vicp icp_bias icp 0
Rpump icp 0 36k
"""


@pytest.mark.parametrize("low_mv, high_mv", [(-4.0, 2.0), (2.0, -4.0)])
def test_follower_worst_offset_in_either_order(tmp_path, low_mv, high_mv):
    figures = measured(tmp_path, "follower.sp", follower_circuit(low_mv, high_mv), "follower")
    assert figures["follower_offset_0v5_mv"] == pytest.approx(low_mv, abs=0.01)
    assert figures["follower_offset_1v2_mv"] == pytest.approx(high_mv, abs=0.01)
    assert figures["follower_offset_0v85_mv"] == pytest.approx((low_mv + high_mv) / 2, abs=0.01)
    assert figures["follower_offset_mv"] == pytest.approx(4.0, abs=0.01)


def test_follower_reads_the_pump_reference_as_sourced(tmp_path):
    figures = measured(tmp_path, "follower.sp", follower_circuit(1.0, 1.0), "reference")
    assert figures["icp_ua"] == pytest.approx(25.0, rel=1e-6)


def test_follower_refuses_a_missing_node(tmp_path):
    with pytest.raises(SimulationError):
        measured(tmp_path, "follower.sp", follower_circuit(1.0, 1.0, with_rb=False), "missing")


# Filter deck

def preset_wave(start, end, settle_ns):
    # From a window end to 0.85 V, crossing the 5 mV band last at settle_ns after 10 ns
    cross = (10 + settle_ns) * 1e-9
    band = 0.845 if start < end else 0.855
    return (f"PWL(0 {start} 10n {start} {cross - 1e-9:.4e} {(band + start) / 2:.4f} "
            f"{cross:.4e} {band} {cross + 1e-9:.4e} {end})")


def filter_circuit(presets, with_rc=True, rc=(39e3, 3.0e-12, 0.185e-12)):
    """presets: settling times in ns of vctrl and C1 from 0.5 V, then of vctrl and C1 from 1.2 V."""
    resistance, c1, c2 = rc
    rc_lines = f"""
.subckt network vc
Rfilter vc c1 {resistance}
Cone c1 0 {c1}
Ctwo vc 0 {c2}
.ends network
Istep 0 vc_rc PWL(0 0 300n 0 300.1n 2u)
Xrc vc_rc network
.ic v(vc_rc)=0.85 v(xrc.c1)=0.85
""" if with_rc else ""
    return f"""{PROBE}
Xoffset_0v5 probe c1v=0.5 offset=-1m
Xoffset_0v85 probe c1v=0.85 offset=0.5m
Xoffset_1v2 probe c1v=1.2 offset=2m
Xload_source probe c1v=0.85 offset=3m
Xload_sink probe c1v=0.85 offset=-2m
Isource 0 icp_bias 20u
Vicp icp_bias icp 0
Rpump icp 0 45k
.subckt held
Vc1 c1 0 PWL(0 0.85 250n 0.85 260n 0.852)
.ends held
Xhold held
Vpump vc_pump 0 PWL(0 0.85 222n 0.85 224n 1.15 230n 0.95 279n 0.95)
Vlow vc_low 0 {preset_wave(0.5, 0.85, presets[0])}
.subckt preset_low
Vc1 c1 0 {preset_wave(0.5, 0.85, presets[1])}
.ends preset_low
.subckt preset_high
Vc1 c1 0 {preset_wave(1.2, 0.85, presets[3])}
.ends preset_high
Xpreset_low preset_low
Xpreset_high preset_high
Vhigh vc_high 0 {preset_wave(1.2, 0.85, presets[2])}
{rc_lines}"""


@pytest.mark.parametrize("presets, worst", [
    ((60, 140, 80, 70), 140),
    ((60, 70, 80, 140), 140),
    ((140, 60, 70, 80), 140),
    ((60, 80, 140, 70), 140),
])
def test_preset_takes_the_slowest_of_four(tmp_path, presets, worst):
    figures = measured(tmp_path, "filter.sp", filter_circuit(presets), "preset")
    assert figures["preset_vctrl_from_0v5_ns"] == pytest.approx(presets[0], abs=0.1)
    assert figures["preset_c1_from_0v5_ns"] == pytest.approx(presets[1], abs=0.1)
    assert figures["preset_vctrl_from_1v2_ns"] == pytest.approx(presets[2], abs=0.1)
    assert figures["preset_c1_from_1v2_ns"] == pytest.approx(presets[3], abs=0.1)
    assert figures["preset_ns"] == pytest.approx(worst, abs=0.1)


def test_filter_reads_offsets_hold_and_reference(tmp_path):
    figures = measured(tmp_path, "filter.sp", filter_circuit((60, 70, 80, 90)), "levels")
    assert figures["offset_mv_0v5"] == pytest.approx(-1.0, abs=0.01)
    assert figures["offset_mv_1v2"] == pytest.approx(2.0, abs=0.01)
    assert figures["offset_source_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["offset_sink_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["icp_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["hold_c1_step_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["hold_vctrl_kick_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["hold_vctrl_step_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["hold_vctrl_high_v"] == pytest.approx(1.15, abs=1e-3)


@pytest.mark.parametrize("rc", [(39e3, 3.0e-12, 0.185e-12), (46e3, 3.4e-12, 0.21e-12), (32e3, 2.6e-12, 0.16e-12)])
def test_filter_recovers_r_c1_c2_of_an_ideal_network(tmp_path, rc):
    figures = measured(tmp_path, "filter.sp", filter_circuit((60, 70, 80, 90), rc=rc), "network")
    resistance, c1, c2 = rc
    assert figures["r_kohm"] == pytest.approx(resistance / 1e3, rel=0.01)
    assert figures["c1_pf"] == pytest.approx(c1 * 1e12, rel=0.01)
    assert figures["c2_pf"] == pytest.approx(c2 * 1e12, rel=0.01)
    assert figures["icp_r_v"] == pytest.approx(20e-6 * resistance, rel=0.01)


def test_filter_refuses_a_preset_that_never_settles(tmp_path):
    circuit = filter_circuit((60, 70, 80, 90)).replace(preset_wave(0.5, 0.85, 60), "PWL(0 0.5 420n 0.6)")
    with pytest.raises(SimulationError):
        measured(tmp_path, "filter.sp", circuit, "stuck")


def test_filter_refuses_a_missing_network(tmp_path):
    with pytest.raises(SimulationError):
        measured(tmp_path, "filter.sp", filter_circuit((60, 70, 80, 90), with_rc=False), "missing")
