import dataclasses
import math

import numpy as np
import pytest

from edeclk import model, track
from edeclk.errors import BlocksError
from test_model import synthetic

MID = 0.35


def piecewise(v, above, below, centre=0.0):
    """Current with slope above vdd/2 and another below it."""
    v = np.asarray(v, dtype=float)
    return centre + np.where(v >= MID, above * (v - MID), below * (v - MID))


# TRANSCONDUCTANCE
def test_transconductance_of_a_straight_line():
    v = np.arange(0.29, 0.4101, 0.002)
    gm, sourcing, sinking, centre = track.transconductance(v, 1e-6 * (v - MID) - 2e-9, MID)
    assert gm == pytest.approx(1e-6, rel=1e-6)
    assert sourcing == pytest.approx(1e-6, rel=1e-6) and sinking == pytest.approx(1e-6, rel=1e-6)
    assert centre == pytest.approx(-2e-9, rel=1e-6)


@pytest.mark.parametrize("above,below", [(1.2e-6, 0.6e-6), (0.6e-6, 1.2e-6)])
def test_transconductance_keeps_sourcing_and_sinking_apart(above, below):
    v = np.arange(0.29, 0.4101, 0.002)
    gm, sourcing, sinking, _ = track.transconductance(v, piecewise(v, above, below), MID)
    assert sourcing == pytest.approx(above, rel=1e-6)
    assert sinking == pytest.approx(below, rel=1e-6)
    assert gm == pytest.approx(0.9e-6, rel=1e-6)


def test_transconductance_of_a_reversed_block_is_negative():
    v = np.arange(0.29, 0.4101, 0.002)
    gm, *_ = track.transconductance(v, -1e-6 * (v - MID), MID)
    assert gm == pytest.approx(-1e-6, rel=1e-6)


def test_transconductance_fails_on_a_short_or_garbled_sweep():
    v = np.arange(0.34, 0.3561, 0.002)
    with pytest.raises(BlocksError):
        track.transconductance(v, 1e-6 * (v - MID), MID)
    v = np.arange(0.29, 0.4101, 0.002)
    current = 1e-6 * (v - MID)
    current[5] = np.nan
    with pytest.raises(BlocksError):
        track.transconductance(v, current, MID)
    with pytest.raises(BlocksError):
        track.transconductance(v[::-1], current[::-1], MID)
    with pytest.raises(BlocksError):
        track.transconductance(v[:-1], current, MID)


def test_balance_finds_the_offset_and_fails_without_one_crossing():
    v = np.arange(0.29, 0.4101, 0.002)
    assert track.balance(v, 1e-6 * (v - MID) + 3e-9) == pytest.approx(MID - 3e-3, abs=1e-9)
    with pytest.raises(BlocksError):
        track.balance(v, 1e-6 * (v - MID) + 1e-6)
    with pytest.raises(BlocksError):
        track.balance(v, 1e-9 * np.sin(200 * v))


# OUTPUT RANGE
def output(v, source_drop, sink_drop, span=0.1):
    """Sourcing falls linearly to zero from source_drop over span, sinking from sink_drop down to zero."""
    sourcing = 30e-9 * np.clip((source_drop + span - v) / span, 0, 1)
    sinking = -30e-9 * np.clip((v - (sink_drop - span)) / span, 0, 1)
    return sourcing, sinking


@pytest.mark.parametrize("source_drop,sink_drop", [(0.55, 0.2), (0.6, 0.1)])
def test_usable_ends_at_half_current_each_way(source_drop, sink_drop):
    v = np.arange(0, 0.7001, 0.005)
    sourcing, sinking = output(v, source_drop, sink_drop)
    low, high = track.usable_ends(v, sourcing, sinking, MID)
    assert high == pytest.approx(source_drop + 0.05, abs=1e-9)
    assert low == pytest.approx(sink_drop - 0.05, abs=1e-9)


def test_usable_ends_stop_at_the_sweep_when_the_current_holds():
    v = np.arange(0, 0.7001, 0.005)
    low, high = track.usable_ends(v, np.full_like(v, 30e-9), np.full_like(v, -30e-9), MID)
    assert (low, high) == (pytest.approx(0.0), pytest.approx(0.7))


def test_usable_ends_fail_on_an_output_that_does_not_drive():
    v = np.arange(0, 0.7001, 0.005)
    sourcing, sinking = output(v, 0.6, 0.1)
    with pytest.raises(BlocksError):
        track.usable_ends(v, sinking, sourcing, MID)
    with pytest.raises(BlocksError):
        track.usable_ends(v[:2], sourcing[:2], sinking[:2], MID)


# RESET AND INTEGRATION
def test_settle_time_of_an_exponential():
    t = np.linspace(0, 400e-9, 4001)
    v = 0.35 - 0.25 * np.exp(-t / 30e-9)
    expected = 30e-9 * math.log(0.25 / 1e-3)
    assert track.settle_time(t, v, 400e-9) == pytest.approx(expected, abs=0.2e-9)
    slower = 40e-9 * math.log(0.25 / 1e-3)
    assert track.settle_time(t, 0.35 + 0.25 * np.exp(-t / 40e-9), 400e-9) == pytest.approx(slower, abs=1e-9)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(BlocksError):
        track.settle_time(t, 0.35 - 0.25 * np.exp(-t / 300e-9), 400e-9)
    with pytest.raises(BlocksError):
        track.settle_time(t, 0.35 + 0 * t, 500e-9)


def test_slope_and_capacitance_from_a_known_integration():
    t = np.linspace(0, 3e-6, 3001)
    c = 18e-12
    up = 0.35 + 27e-9 / c * t
    down = 0.35 - 30e-9 / c * t
    rising, falling = track.slope(t, up, 1e-6), track.slope(t, down, 1e-6)
    assert rising == pytest.approx(1.5e3, rel=1e-9)
    assert track.capacitance(27e-9, -30e-9, rising, falling) == pytest.approx(c, rel=1e-9)
    with pytest.raises(BlocksError):
        track.capacitance(27e-9, -30e-9, falling, rising)
    with pytest.raises(BlocksError):
        track.slope(t, up, 2.9999e-6)


# RING AND LOOP
def test_gain_reach_and_unity_gain():
    assert track.gain(3.0e9, 3.3e9, 0.05) == pytest.approx(6e9)
    assert track.reach(2.0e9, 3.0e9, 4.5e9) == (pytest.approx(1.5e9), pytest.approx(1.0e9))
    # 1 uS onto 18 pF with K_track 1.2 times KVCO
    assert track.unity_gain_hz(1e-6, 18e-12, 7.2e9, 6e9) == pytest.approx(1.2e-6 / (2 * math.pi * 18e-12))
    assert 10.5e3 < track.unity_gain_hz(1e-6, 18e-12, 7.2e9, 6e9) < 10.7e3
    with pytest.raises(BlocksError):
        track.reach(3.0e9, 2.0e9, 4.5e9)
    with pytest.raises(BlocksError):
        track.unity_gain_hz(1e-6, 0.0, 7.2e9, 6e9)
    with pytest.raises(BlocksError):
        track.gain(3.0e9, float("nan"), 0.05)


# DRIFT AND BUDGET
def test_cover_takes_the_nearer_end_and_goes_negative_outside():
    assert track.cover(3.0e9, 3.5e9, 3.2e9) == pytest.approx(100 * 0.2 / 3.2)
    assert track.cover(2.5e9, 3.3e9, 3.2e9) == pytest.approx(100 * 0.1 / 3.2)
    # a ring that the high end brings only to 3.1 GHz misses by 3.1%, and one held above the target likewise
    assert track.cover(2.5e9, 3.1e9, 3.2e9) == pytest.approx(-100 * 0.1 / 3.2)
    assert track.cover(3.3e9, 4.0e9, 3.2e9) == pytest.approx(-100 * 0.1 / 3.2)
    with pytest.raises(BlocksError):
        track.cover(3.5e9, 3.0e9, 3.2e9)
    with pytest.raises(BlocksError):
        track.cover(float("nan"), 3.5e9, 3.2e9)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_drift_figures_pick_the_worst_case_in_either_order(order):
    # the corner's ring runs at 3.4 GHz at vdd/2, so 3.2 GHz leaves a band residual of 5.9% to vctrl
    ring = {"reach_low": 2.4e9, "reach_mid": 3.4e9, "reach_high": 4.4e9}
    runs = {"cold": {"end_low": 3.25e9, "end_high": 5.0e9}, "hot": {"end_low": 2.0e9, "end_high": 3.5e9}}
    moved = {label: runs[label] for label in order}
    figures, (worst_drift, worst_hold) = track.drift_figures(3.2e9, ring, moved)
    # the hot ring reaches 3.5 GHz, 0.1 GHz past the corner's own 3.4 GHz, and the cold one 0.15 GHz
    assert worst_drift == "hot"
    assert figures["track_drift_margin_pct"] == pytest.approx(100 * 0.1 / 3.4)
    # the cold ring cannot come down to 3.2 GHz, so vctrl takes the last 1.6% off vdd/2
    assert worst_hold == "cold"
    assert figures["track_hold_margin_pct"] == pytest.approx(-100 * 0.05 / 3.2)
    with pytest.raises(BlocksError):
        track.drift_figures(3.2e9, ring, {})
    with pytest.raises(KeyError):
        track.drift_figures(3.2e9, ring, {"hot": {"end_low": 2.0e9}})


def budget(ft_khz=10.0, margin=2.0):
    return {"track_ft_khz": ft_khz, "track_drift_margin_pct": margin}


def test_budget_passes_inside_and_fails_each_way_out():
    assert track.problems(budget(), 8e6) == []
    assert len(track.problems(budget(ft_khz=4.0), 8e6)) == 1
    assert len(track.problems(budget(ft_khz=21.0), 8e6)) == 1
    assert len(track.problems(budget(ft_khz=21.0), 5e6)) == 2
    # 10 kHz is only 250 times below 2.5 MHz
    assert len(track.problems(budget(), 2.5e6)) == 1
    assert "hot" in track.problems(budget(margin=-0.5), 8e6, "hot")[0]
    assert len(track.problems({"track_ft_khz": float("nan"), "track_drift_margin_pct": 1.0}, 8e6)) == 2


def synthetic_runs(gm=1e-6, c=18e-12, centre=-2e-9):
    v = np.arange(MID - 0.06, MID + 0.0601, 0.002)
    vtrack = np.arange(0, 0.7001, 0.005)
    sourcing, sinking = output(vtrack, 0.58, 0.12)
    dc = {"figures": {"i_track_ua": 1.5, "i_reset_ua": 160.0, "reset_mv": -0.5},
          "sweeps": {"gm": (v, gm * (v - MID) + centre), "gm_hot": (v, 0.9 * gm * (v - MID) + 5e-9),
                     "source": (vtrack, sourcing), "sink": (vtrack, sinking)}}
    t = np.linspace(0, 3e-6, 3001)
    after = np.clip(t - track.RELEASE, 0, None)
    reset_up = 0.35 - 0.25 * np.exp(-t / 30e-9)
    reset_down = 0.35 + 0.25 * np.exp(-t / 30e-9)
    step = {"figures": {}, "t": t,
            "up": reset_up + (gm * track.DRIVE + centre) / c * after,
            "down": reset_down + (-gm * track.DRIVE + centre) / c * after}
    ring = {"ctrl_low": 3.0e9, "ctrl_high": 3.3e9, "track_low": 2.94e9, "track_high": 3.3e9,
            "reach_low": 2.1e9, "reach_mid": 3.0e9, "reach_high": 4.2e9}
    return dc, step, ring


def test_figures_from_known_runs():
    dc, step, ring = synthetic_runs()
    figures, found = track.figures(0.7, dc, step, ring)
    assert figures["track_gm_ns"] == pytest.approx(1000, rel=1e-6)
    assert figures["track_leak_na"] == pytest.approx(-2, rel=1e-6)
    assert figures["track_offset_mv"] == pytest.approx(2, rel=1e-6)
    assert figures["track_leak_hot_na"] == pytest.approx(5, rel=1e-6)
    assert figures["track_offset_hot_mv"] == pytest.approx(-5 / 0.9, rel=1e-6)
    assert (figures["track_low_v"], figures["track_high_v"]) == (pytest.approx(0.07), pytest.approx(0.63))
    assert figures["track_c_pf"] == pytest.approx(18, rel=1e-3)
    assert figures["track_ratio"] == pytest.approx(1.2, rel=1e-9)
    assert figures["track_ft_khz"] == pytest.approx(1.2e-6 / (2 * math.pi * 18e-12) / 1e3, rel=1e-3)
    assert figures["track_reach_up_pct"] == pytest.approx(40) and figures["track_reach_down_pct"] == pytest.approx(30)
    assert figures["track_reach_up_mhz"] == pytest.approx(1200)
    assert figures["track_step_reset_ns"] == pytest.approx(30 * math.log(250), abs=0.5)
    assert "track_reset_ns" not in figures and "track_reset_tau_s" not in found
    assert figures["track_power_uw"] == pytest.approx(1.05)
    assert figures["track_reset_power_uw"] == pytest.approx(112)
    assert found["track_gm_s"] == pytest.approx(1e-6, rel=1e-6)
    assert found["track_c_f"] == pytest.approx(18e-12, rel=1e-3)
    assert found["track_k_hz_per_v"] == pytest.approx(7.2e9) and found["track_kvco_hz_per_v"] == pytest.approx(6e9)
    assert found["track_offset_v"] == pytest.approx(2e-3, rel=1e-6)
    # the fields make a fit whose tracking loop is the bench's own
    fit = dataclasses.replace(synthetic(), **found)
    assert model.tracking_frequency(fit) / (2 * math.pi) == pytest.approx(figures["track_ft_khz"] * 1e3, rel=1e-9)


def test_figures_without_ring_runs_leave_the_gains_out():
    dc, step, _ = synthetic_runs()
    figures, found = track.figures(0.7, dc, step)
    assert "track_ft_khz" not in figures and "track_k_hz_per_v" not in found
    assert (found["track_vtrack_low_v"], found["track_vtrack_high_v"]) == (pytest.approx(0.07), pytest.approx(0.63))


def test_figures_fail_on_a_reversed_block_or_a_missing_figure():
    dc, step, ring = synthetic_runs(gm=-1e-6)
    with pytest.raises(BlocksError):
        track.figures(0.7, dc, step, ring)
    dc, step, ring = synthetic_runs()
    del dc["figures"]["i_reset_ua"]
    with pytest.raises(BlocksError):
        track.figures(0.7, dc, step, ring)


# RESET FROM THE USABLE ENDS
def resets(low_tau=30e-9, high_tau=40e-9, level=0.3495, low=0.05, high=0.65, stop=1e-6):
    t = np.linspace(0, stop, 2001)
    return {"figures": {}, "t": t, "low": level + (low - level) * np.exp(-t / low_tau),
            "high": level + (high - level) * np.exp(-t / high_tau)}


def test_reset_time_of_a_known_exponential():
    # 40 ns from 0.3005 V to 2 mV is 40 ln(150.25) ns, about 200 ns
    reset = resets()
    settled, span = track.reset_time(reset["t"], reset["high"], 0.3495)
    assert span == pytest.approx(0.3005)
    assert settled == pytest.approx(40e-9 * math.log(0.3005 / 2e-3), rel=2e-3)


@pytest.mark.parametrize("low_tau, high_tau", [(30e-9, 40e-9), (40e-9, 30e-9)])
def test_reset_figures_take_the_slower_end_either_way(low_tau, high_tau):
    dc, _, _ = synthetic_runs()
    settled, tau = track.reset_figures(0.7, dc, resets(low_tau, high_tau))
    # the DC run's reset level is 0.5 mV below vdd/2, and the slower end starts 0.3005 V or 0.2995 V from it
    span = 0.3005 if high_tau > low_tau else 0.2995
    assert settled == pytest.approx(40e-9 * math.log(span / 2e-3), rel=2e-3)
    assert tau == pytest.approx(40e-9, rel=2e-3)


@pytest.mark.parametrize("damage", ["unsettled", "late", "inside", "elsewhere", "nan"])
def test_reset_figures_fail_on_a_run_that_cannot_time_the_reset(damage):
    dc, _, _ = synthetic_runs()
    reset = {"unsettled": lambda: resets(high_tau=400e-9), "late": lambda: resets(high_tau=170e-9),
             "inside": lambda: resets(low=0.3485), "elsewhere": lambda: resets(level=0.352),
             "nan": lambda: resets()}[damage]()
    if damage == "nan":
        reset["low"][700] = math.nan
    with pytest.raises(BlocksError):
        if damage == "late":
            # 170 ns ln(150) is 852 ns of a 1 us run, in its last fifth
            track.reset_time(reset["t"], reset["high"], 0.3495)
        track.reset_figures(0.7, dc, reset)


def test_figures_carry_the_reset_the_limit_and_the_wait():
    dc, step, ring = synthetic_runs()
    figures, found = track.figures(0.7, dc, step, ring, resets())
    assert figures["track_reset_ns"] == pytest.approx(40 * math.log(0.3005 / 2e-3), rel=2e-3)
    assert figures["track_reset_wait_ns"] == pytest.approx(102.5 * 2.5)
    assert found["track_reset_tau_s"] == pytest.approx(40e-9, rel=2e-3)
    assert found["track_reset_offset_v"] == pytest.approx(-0.5e-3)
    # the sweep runs 60 mV either side of vdd/2 at 1 uS, less the 2 nA onto the capacitor
    assert found["track_source_max_a"] == pytest.approx(58e-9, rel=1e-6)
    assert found["track_sink_max_a"] == pytest.approx(62e-9, rel=1e-6)
    fit = dataclasses.replace(synthetic(), **found)
    assert fit.track_current(0.5) == pytest.approx(58e-9) and fit.track_current(0.2) == pytest.approx(-62e-9)
    assert track.problems(dict(figures, track_drift_margin_pct=1.0), 8e6) == []
    slow = dict(figures, track_drift_margin_pct=1.0, track_reset_ns=260.0)
    assert "first band count" in track.problems(slow, 8e6)[0]


def test_figures_fail_without_an_output_limit_either_way():
    dc, step, ring = synthetic_runs()
    v, current = dc["sweeps"]["gm"]
    dc["sweeps"]["gm"] = (v, np.abs(current))
    with pytest.raises(BlocksError):
        track.figures(0.7, dc, step, ring)


# DECKS
# The block and its bias are replaced by a linear transconductor of known gm with a known leakage onto an ideal
# capacitor, so that the decks' own sweeps and their reading are what is tested.
STAND_INS = """.subckt track vctrl vtrack track_en vbn vdd vss
Rtop vdd half 1meg
Rbottom half vss 1meg
Gout vss vtrack vctrl half {stand_in_gm}
Ileak vss vtrack 2n
Ctrack vtrack vss 18p
Rreset_top vdd reset 2k
Rreset_bottom reset vss 2k
Sreset vtrack reset vdd track_en reset_switch
.model reset_switch sw vt={vdd/2} ron=1k roff=1e15
.ends
.subckt cp_bias vbn vbp vdd vss
Rn vbn vss 1meg
Rp vbp vss 1meg
.ends
"""


@pytest.mark.parametrize("gm", [1e-6, -1e-6])
def test_decks_read_a_known_transconductor(tmp_path, gm):
    from edeclk.spice import write_corner
    header, _ = write_corner("tt_25C_0v70", tmp_path)
    netlist = tmp_path / "stand_ins.spice"
    netlist.write_text(STAND_INS)
    header.write_text(header.read_text() + f".param stand_in_gm={gm}\n")
    runs = track.block_runs(tmp_path, header, netlist)
    dc, step = runs["dc"](), runs["step"]()
    if gm < 0:
        with pytest.raises(BlocksError):
            track.figures(0.7, dc, step)
        return
    figures, found = track.figures(0.7, dc, step)
    assert figures["track_gm_ns"] == pytest.approx(1000, rel=1e-3)
    assert track.ends(0.7, dc) == (pytest.approx(0.0), pytest.approx(0.7))
    assert figures["track_leak_na"] == pytest.approx(2, rel=1e-2)
    # the ring's tracking gates on vtrack draw about 20 pA at 125 C
    assert figures["track_leak_hot_na"] == pytest.approx(2, abs=0.05)
    assert figures["track_offset_mv"] == pytest.approx(-2, rel=1e-2)
    assert figures["track_c_pf"] == pytest.approx(18, rel=1e-2)
    # 2 kOhm from the reset divider and the switch onto 18 pF, from 0.25 V to 1 mV
    assert figures["track_step_reset_ns"] == pytest.approx(2e3 * 18e-3 * math.log(250), rel=0.05)
    assert (found["track_vtrack_low_v"], found["track_vtrack_high_v"]) == (pytest.approx(0.0), pytest.approx(0.7))
    # the reset deck from both rails, 0.35 V from the reset level, to 2 mV
    reset = track.reset_run(tmp_path, header, netlist, *track.ends(0.7, dc))()
    figures, found = track.figures(0.7, dc, step, reset=reset)
    assert figures["track_reset_ns"] == pytest.approx(2e3 * 18e-12 * math.log(0.35 / 2e-3) * 1e9, rel=0.05)
    assert found["track_reset_tau_s"] == pytest.approx(2e3 * 18e-12, rel=0.05)


@pytest.mark.parametrize("up_tau, down_tau", [(30e-9, 40e-9), (40e-9, 30e-9)])
def test_reset_time_takes_the_slower_copy_either_way(up_tau, down_tau):
    dc, step, ring = synthetic_runs()
    t = step["t"]
    after = np.clip(t - track.RELEASE, 0, None)
    step["up"] = 0.35 - 0.25 * np.exp(-t / up_tau) + (1e-6 * track.DRIVE - 2e-9) / 18e-12 * after
    step["down"] = 0.35 + 0.25 * np.exp(-t / down_tau) + (-1e-6 * track.DRIVE - 2e-9) / 18e-12 * after
    figures, _ = track.figures(0.7, dc, step, ring)
    assert figures["track_step_reset_ns"] == pytest.approx(40 * math.log(250), abs=0.5)


# The ring stand-in runs at a fixed 4 GHz at its buffers, so the drift run's plumbing is what is tested.
RING_STAND_INS = """.subckt vco vctrl vtrack b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Vp0 p0 vss pulse(0 {vdd} 0.3n 10p 10p 115p 250p)
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Rp4 p4 vss 1k
Rp5 p5 vss 1k
Rp6 p6 vss 1k
Rp7 p7 vss 1k
.ends
.subckt phase_buf in out vdd vss
Vout out vss pulse(0 {vdd} 0.35n 10p 10p 115p 250p)
.ends
.subckt divbuf in out vdd vss
Rout out vss 1k
.ends
.subckt divbuf_load in vdd vss
.ends
"""


def test_drift_run_tunes_at_the_balance_between_the_ends(tmp_path):
    from edeclk.spice import write_corner
    header, _ = write_corner("tt_25C_0v70", tmp_path)
    header.write_text(header.read_text() + ".param stand_in_gm=1e-6\n")
    netlist = tmp_path / "stand_ins.spice"
    netlist.write_text(STAND_INS + RING_STAND_INS)
    tuned = []

    def frequency(figures):
        tuned.append(figures)
        return figures["f_ghz"] * 1e9

    found = track.drift_run(tmp_path, header, netlist, 0.7, 3, frequency, track.dc_run(tmp_path, header, netlist))()
    assert (found["low_v"], found["high_v"]) == (pytest.approx(0.0), pytest.approx(0.7))
    # 2 nA of leakage onto the capacitor balances 2 mV below vdd/2 at 1 uS
    assert found["vctrl_v"] == pytest.approx(0.348, abs=2e-5)
    assert found["end_low"] == found["end_high"] == pytest.approx(4e9, rel=1e-4)
    assert len(tuned) == 2
    params = (tmp_path / "track_end_high" / "bench.spice").read_text()
    assert "vtrack_v=0.7" in params.replace(" ", "") and "band=3" in params.replace(" ", "")


def test_sweep_files_missing_or_garbled_fail(tmp_path):
    from edeclk.spice import SimError
    path = tmp_path / "track_gm.txt"
    with pytest.raises(SimError):
        track.read_sweep(path)
    path.write_text("0.29 1e-9\n0.30 x\n0.31 3e-9\n")
    with pytest.raises(SimError):
        track.read_sweep(path)
    path.write_text("0.29 0.29 1e-9\n0.30 0.30 2e-9\n")
    with pytest.raises(SimError):
        track.read_sweep(path)
    path.write_text("0.29 1e-9\n0.30 2e-9\n0.31 3e-9\n")
    x, y = track.read_sweep(path)
    assert list(x) == [0.29, 0.30, 0.31] and y[2] == pytest.approx(3e-9)
