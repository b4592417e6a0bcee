"""Loop bench steps"""

import pytest

from pigram import loop
from pigram.measure import MeasurementError


# First reference edge

@pytest.mark.parametrize("lead, error", [("fb", 2.5e-9), ("ref", -2.5e-9)])
def test_reference_start_puts_the_step_on_the_chosen_side(lead, error):
    # fb first at 24.3 ns, the reference buffer adds 0.1 ns, so the detector sees REF at start + 0.1 ns
    start = loop.reference_start(24.3e-9, 0.1e-9, lead, 20e-9)
    assert start + 0.1e-9 - 24.3e-9 == pytest.approx(error, abs=1e-15)


def test_reference_start_refuses_an_edge_inside_the_reset():
    with pytest.raises(MeasurementError, match="inside the detector's reset"):
        loop.reference_start(22.0e-9, 0.1e-9, "ref", 20e-9)


def test_reference_start_refuses_another_word():
    with pytest.raises(MeasurementError, match="fb or ref"):
        loop.reference_start(24.3e-9, 0.1e-9, "REF", 20e-9)


# Worse of the two signs

@pytest.mark.parametrize("fb, ref, lead", [(17, 26, "ref"), (26, 17, "fb"), (44.4, 70.8, "ref"), (70.8, 44.4, "fb")])
def test_worse_takes_the_larger_in_either_order(fb, ref, lead):
    print(f"fb {fb}, ref {ref}: the worse is {lead} leading")
    assert loop.worse({"fb": fb, "ref": ref}) == (lead, max(fb, ref))


def test_worse_of_equal_figures_is_that_figure():
    assert loop.worse({"fb": 4.08, "ref": 4.08})[1] == 4.08


@pytest.mark.parametrize("figures", [{"fb": 17}, {"ref": 17}, {}, {"fb": 17, "ref": 26, "up": 30}])
def test_worse_refuses_a_missing_or_extra_sign(figures):
    with pytest.raises(MeasurementError, match="both signs"):
        loop.worse(figures)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "26", True])
def test_worse_refuses_a_figure_that_is_not_a_number(bad):
    with pytest.raises(MeasurementError, match="not a finite number"):
        loop.worse({"fb": 17, "ref": bad})
    with pytest.raises(MeasurementError, match="not a finite number"):
        loop.worse({"fb": bad, "ref": 17})


# Preset held to the release

def held_run(start, at_release, late=0.9070):
    """vctrl of a run that starts at start, passes at_release at 20 ns and ends at late."""
    return {"time": [0.0, 5e-9, 20e-9, 60e-9], "v(vctrl)": [start, start, at_release, late]}


def test_preset_held_passes_a_run_that_holds_its_preset():
    table = held_run(0.9081, 0.9079)
    assert loop.preset_held(table, 0.908, 20e-9) is table


@pytest.mark.parametrize("start", [0.0723, 0.505, 0.92])
def test_preset_held_refuses_a_run_that_starts_away_from_its_preset(start):
    print(f"vctrl starts at {start} V against a preset of 0.908 V")
    with pytest.raises(MeasurementError, match="starts at .* lost its preset"):
        loop.preset_held(held_run(start, 0.908), 0.908, 20e-9)


@pytest.mark.parametrize("at_release", [0.895, 0.921])
def test_preset_held_refuses_a_run_that_drifts_before_the_release(at_release):
    with pytest.raises(MeasurementError, match="reaches the release .* lost its preset"):
        loop.preset_held(held_run(0.908, at_release), 0.908, 20e-9)


def test_preset_held_refuses_a_run_that_ends_before_the_release():
    with pytest.raises(MeasurementError, match="before the release"):
        loop.preset_held({"time": [0.0, 5e-9], "v(vctrl)": [0.908, 0.908]}, 0.908, 20e-9)


# Preset pass gate in the deck

def test_deck_holds_vctrl_through_a_pass_gate_that_opens_before_the_release():
    text = loop.deck("h.spice", "n.spice", 1.71, 11, 0.7862, 20e-9, 24e-9, 470e-9, True, [], "loop.txt")
    lines = text.split("\n")
    print("\n".join(line for line in lines if "preset" in line))
    assert "vpreset preset_src 0 0.7862" in lines
    assert any(line.startswith("xpreset_n vctrl preset_on preset 0 sky130_fd_pr__nfet_01v8 ") for line in lines)
    assert any(line.startswith("xpreset_p vctrl preset_off preset vbench sky130_fd_pr__pfet_01v8 ") for line in lines)
    assert "vpreset_on preset_on_src 0 pwl(0 1.71 5.0000e-09 1.71 5.1000e-09 0)" in lines
    assert loop.PRESET_RELEASE + loop.EDGE < 20e-9
    assert not any(line.startswith((".ic", ".nodeset")) and "v(vctrl)" in line for line in lines)


def test_deck_with_the_vmid_preset_holds_vctrl_through_the_core_until_the_release():
    text = loop.deck("h.spice", "n.spice", 1.71, 15, 0.8078, 160e-9, 166e-9, 1.35e-6, True, [], "loop.txt",
                     controls={"ring_en": 1, "sel14": 1, "div3": 0, "bypass34": 1}, vmid_preset=True, max_step=100e-12)
    lines = text.split("\n")
    print("\n".join(line for line in lines if "preset" in line or "sel14" in line or ".tran" in line))
    assert "vvc_preset vc_preset_src 0 pwl(0 1.71 1.6000e-07 1.71 1.6010e-07 0)" in lines
    assert not any(line.startswith(("vpreset", "xpreset")) for line in lines)
    assert "vsel14 sel14_src 0 dc 1.71" in lines and "vbypass34 bypass34_src 0 dc 1.71" in lines
    assert "vdiv3 div3_src 0 dc 0.0" in lines
    assert ".tran 5p 1.3500e-06 0 1.0e-10" in lines
    assert ".ic v(xpll.xlf.c1)=0.8078" in lines


def test_deck_keeps_the_core_preset_off_in_the_800_mhz_restart():
    lines = loop.deck("h.spice", "n.spice", 1.8, 8, 0.8149, 20e-9, 24e-9, 470e-9, True, [], "loop.txt").split("\n")
    assert "vvc_preset vc_preset_src 0 dc 0" in lines
    assert "vsel14 sel14_src 0 dc 0.0" in lines and "vbypass34 bypass34_src 0 dc 0.0" in lines


def test_deck_clamps_only_c1_and_steers_the_follower():
    text = loop.deck("h.spice", "n.spice", 1.71, 11, 0.7862, 20e-9, 24e-9, 470e-9, True, [], "loop.txt")
    lines = text.split("\n")
    clamped = [line for line in lines if line.startswith(".ic") and "xpll.xlf." in line]
    steered = [line for line in lines if line.startswith(".nodeset") and "xpll.xlf." in line]
    print("clamped:", clamped, "steered:", steered)
    assert clamped == [".ic v(xpll.xlf.c1)=0.7862"]
    assert steered == [".nodeset v(xpll.xlf.sense)=0.7862 v(xpll.xlf.fout)=0.7862"]


def test_deck_adds_the_repeat_options_to_its_own():
    plain = loop.deck("h.spice", "n.spice", 1.8, 8, 0.8149, 20e-9, 24e-9, 470e-9, True, [], "loop.txt")
    repeat = loop.deck("h.spice", "n.spice", 1.8, 8, 0.8149, 20e-9, 24e-9, 470e-9, True, [], "loop.txt",
                       options="gminsteps=0")
    print([line for line in repeat.split("\n") if line.startswith(".options")])
    assert f".options {loop.OPTIONS}" in plain.split("\n")
    assert f".options {loop.OPTIONS} gminsteps=0" in repeat.split("\n")
    assert plain.replace(f".options {loop.OPTIONS}", f".options {loop.OPTIONS} gminsteps=0") == repeat


# Preset moves between probes

def test_preset_shift_moves_a_first_probe_by_the_gain():
    # 805 MHz at 0.8174 V with 222.7 MHz/V wants 22.45 mV less
    assert loop.preset_shift([(0.8174, 805e6)], 222.7e6) == pytest.approx(-5e6 / 222.7e6, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_preset_shift_takes_the_slope_of_the_last_two_probes(order):
    # 290 MHz/V between the probes, whichever came first, and the gain is then ignored
    points = [(0.8174, 805.17e6), (0.7942, 798.442e6)][::order]
    shift = loop.preset_shift(points, 222.7e6)
    print(f"probes {points}: move {shift * 1e3:.2f} mV")
    assert points[-1][0] + shift == pytest.approx(0.7942 + 1.558e6 / 290e6, abs=2e-5)


@pytest.mark.parametrize("points", [[], [(0.80, 801e6), (0.81, 799e6)], [(0.80, 801e6), (0.80, 801e6)]])
def test_preset_shift_refuses_no_probe_or_a_falling_slope(points):
    with pytest.raises(MeasurementError):
        loop.preset_shift(points, 300e6)


def test_buffer_starts_cover_every_ring_buffer():
    lines = loop.buffer_starts("xpll.xvco")
    assert len(lines) == 1 and lines[0].startswith(".ic ")
    nodes = lines[0].split()[1:]
    assert len(nodes) == 8
    assert "v(xpll.xvco.xbufdiv.ia)=0" in nodes and "v(xpll.xvco.xbuf0.ia)=0" in nodes


def test_buffer_starts_refuse_a_vco_without_buffers(tmp_path):
    vco = tmp_path / "vco.sp"
    vco.write_text("* VCO\n.subckt vco a b\nxring a b ring_core\n.ends vco\n")
    with pytest.raises(MeasurementError, match="no buf_d2s"):
        loop.buffer_starts("xpll.xvco", vco)


# Held start from the loop with the ring disabled

HELD_LOG = """Note: Transient op finished successfully
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vctrl                                   0.7854
xpll.xvco.xbias.amp                     0.9912
xpll.xvco.xbias.ring_off                  1.71
xpll.xvco.vbn                                0
xpll.xvco.out1p                           1.71
xpll.xcp.ntail                          0.2104
xpll.xlf.c1                             0.7854
xpll.icp                                0.6401
xpll.vmid                               0.8102
xpll.xvco.xbias.nref                   1.09778
xpll.xvco.xbias.nref_quiet             1.09776
vip#branch                         -0.00323579

"""


def test_held_levels_keep_the_bias_pump_and_filter_only(monkeypatch, tmp_path):
    print("ring-off solution: the bias generator, pump and filter are held, the ring and its enable are not")
    decks = []
    monkeypatch.setattr(loop.ngspice, "run", lambda text, folder, name: decks.append(text) or HELD_LOG)
    levels, solution, options = loop.held_levels("h.spice", "n.spice", 1.71, 11, 0.7854, [], tmp_path, "probe_held")
    assert levels == {"xpll.xvco.xbias.amp": 0.9912, "xpll.xcp.ntail": 0.2104, "xpll.xlf.c1": 0.7854,
                      "xpll.icp": 0.6401, "xpll.vmid": 0.8102, "xpll.xvco.xbias.nref": 1.09778,
                      "xpll.xvco.xbias.nref_quiet": 1.09776}
    assert solution["xpll.xvco.out1p"] == 1.71 and options == "" and len(decks) == 1
    assert "vring_en ring_en_src 0 dc 0.0" in decks[0].split("\n")
    assert f".tran 5p {loop.HELD_STOP:.4e} 0 {loop.MAX_STEP:.1e}" in decks[0].split("\n")


UNSETTLED = HELD_LOG.replace("1.09776", "1.09612")
STEPPED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")


@pytest.mark.parametrize("logs, runs, options", [
    ([UNSETTLED, HELD_LOG], 2, loop.TRANSIENT_ONLY),
    ([STEPPED + HELD_LOG.split("\n", 1)[1]], 1, "gminsteps=0"),
])
def test_held_levels_solve_again_until_the_reference_filter_settles(monkeypatch, tmp_path, logs, runs, options):
    print("a ring-off solution whose reference low-pass lags its input by 1.6 mV is solved again")
    decks = []
    monkeypatch.setattr(loop.ngspice, "run", lambda text, folder, name: decks.append(text) or logs[len(decks) - 1])
    levels, _, chosen = loop.held_levels("h.spice", "n.spice", 1.71, 11, 0.7854, [], tmp_path, "probe_held")
    assert len(decks) == runs and chosen == options
    assert levels["xpll.xvco.xbias.nref_quiet"] == 1.09776
    if runs == 2:
        assert f".options {loop.OPTIONS} {loop.TRANSIENT_ONLY}" in decks[1].split("\n")
        assert f".options {loop.OPTIONS}" in decks[0].split("\n")


def test_held_levels_refuse_a_reference_filter_that_never_settles(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.ngspice, "run", lambda text, folder, name: UNSETTLED)
    with pytest.raises(MeasurementError, match="settled the reference low-pass"):
        loop.held_levels("h.spice", "n.spice", 1.71, 11, 0.7854, [], tmp_path, "probe_held")
    with pytest.raises(MeasurementError, match="settled the reference low-pass"):
        loop.held_levels("h.spice", "n.spice", 1.71, 11, 0.7854, [], tmp_path, "probe_held", options=loop.TRANSIENT_ONLY)


def test_held_levels_refuse_a_solution_without_the_bias_generator(monkeypatch, tmp_path):
    log = HELD_LOG.replace("xpll.icp                                0.6401\n", "")
    monkeypatch.setattr(loop.ngspice, "run", lambda text, folder, name: log)
    with pytest.raises(MeasurementError, match="xpll.icp"):
        loop.held_levels("h.spice", "n.spice", 1.71, 11, 0.7854, [], tmp_path, "probe_held")


def test_deck_holds_its_levels_ahead_of_the_steered_start():
    print("held levels become .ic lines, the deck's own C1 clamp wins, and the start steers only the rest")
    hold = {"xpll.xlf.c1": 0.5, "xpll.xcp.ntail": 0.2104, "xpll.xvco.xbias.amp": 0.9912}
    start = {"xpll.xcp.ntail": 0.3, "xpll.xvco.out1p": 1.71}
    text = loop.deck("h.spice", "n.spice", 1.71, 11, 0.7854, 20e-9, 24e-9, 470e-9, True, [], "loop.txt",
                     start=start, hold=hold)
    lines = text.split("\n")
    held = [line for line in lines if line.startswith(".ic") and "xpll.xcp" in line]
    assert held == [".ic v(xpll.xcp.ntail)=0.2104 v(xpll.xvco.xbias.amp)=0.9912"]
    assert ".ic v(xpll.xlf.c1)=0.7854" in lines
    assert ".nodeset v(xpll.xvco.out1p)=1.71" in lines
    assert "vring_en ring_en_src 0 dc 1.71" in lines
    assert lines.index(held[0]) < lines.index(".nodeset v(xpll.xvco.out1p)=1.71")
