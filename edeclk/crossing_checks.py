import math
from dataclasses import dataclass

from edeclk import blocks, model

PFD_STEP_PS = 10
SPARE_COUNTS = 2
# vctrl covers half the widest band step and a count, and the tracking path takes the supply and temperature drift
REACH_PCT = 18


# FIGURES OF THE FITTED BLOCKS
def band_counts(fit):
    """32-cycle band search counts of the bank's ends at the preset level: band 0 at N = 8, band 15 at N = 4."""
    level = fit.preset_level_v
    fast = model.count(fit, max(model.RATIOS), 0, level, model.SEARCH_COUNT)
    slow = model.count(fit, min(model.RATIOS), model.BANDS - 1, level, model.SEARCH_COUNT)
    return fast - model.SEARCH_COUNT, model.SEARCH_COUNT - slow


def least_reach(fit, bands=None):
    """Least reach of the bands (every band unless given) from vdd/2 to either end of the window, in percent."""
    low, high = fit.window
    reach = []
    for band in range(model.BANDS) if bands is None else bands:
        middle = fit.freq(band, fit.vdd / 2)
        reach += [100 * (fit.freq(band, high) / middle - 1), 100 * (1 - fit.freq(band, low) / middle)]
    return min(reach)


def fit_figures(fit):
    """Every figure that the fitted blocks give, the loop model's rows among them, and the model's problems."""
    rows, problems = blocks.all_figures(fit)
    figures = {key: value for key, value in rows.items() if value is not None}
    figures["band0_spare_counts"], figures["band15_spare_counts"] = band_counts(fit)
    figures["f_band0_preset_ghz"] = fit.freq(0, fit.preset_level_v) / 1e9
    figures["f_band15_preset_ghz"] = fit.freq(model.BANDS - 1, fit.preset_level_v) / 1e9
    figures["least_reach_pct"] = least_reach(fit)
    searchable = sorted({band for ratio in model.RATIOS for band in model.searchable_bands(fit, ratio)})
    if searchable:
        figures["least_reach_searchable_pct"] = least_reach(fit, searchable)
    if "iunit_bias_ua" in fit.extra:
        figures["iunit_bias_ua"] = fit.extra["iunit_bias_ua"]
    figures["leg_unit_ua"] = fit.leg_up_a[0] * 1e6
    figures["leg_mismatch_pct"] = max(100 * abs(up - dn) / up for up, dn in zip(fit.leg_up_a, fit.leg_dn_a))
    figures["preset_settle_ns"] = fit.preset_settle_s * 1e9
    figures["preset_offset_mv"] = (fit.preset_level_v - fit.vdd / 2) * 1e3
    figures["gain_step_up_mv"] = fit.gain_step_up_v * 1e3
    figures["gain_step_dn_mv"] = fit.gain_step_dn_v * 1e3
    figures["reset_pulse_ps"] = fit.pfd_overlap_s * 1e12
    # the same cycle count as model.relock's open-loop sequence, so that the closing time can be read apart
    open_cycles = (model.RELOCK_WAIT + model.SEARCH_STEPS * (model.SEARCH_WAIT + model.SEARCH_COUNT)
                   + 2 * (model.GAIN_WAIT + model.GAIN_COUNT) + model.TRIM_CYCLES + model.PRESET_WAIT)
    figures["relock_open_us"] = open_cycles * model.T_REF * 1e6
    cal = model.calibrate(fit, max(model.RATIOS))
    if not cal.cal_fail:
        target = max(model.RATIOS) * model.FREF
        figures["relock_level_error_pct"] = 100 * (fit.freq(cal.band, cal.preset_level_v) / target - 1)
    return figures, problems


@dataclass(frozen=True)
class Check:
    block: str
    what: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    digits: int = 3
    optional: bool = False      # run at some crossings only


CHECKS = (
    Check("refbuf", "reference rise time, 10 to 90%", "ref_rise_ps", "ps", high=20),
    Check("refbuf", "reference fall time, 90 to 10%", "ref_fall_ps", "ps", high=20),
    Check("cp_bias", "start-up from a supply ramp", "bias_start_ns", "ns", high=2000),
    Check("cp_bias", "unit current after start-up", "iunit_bias_ua", "µA", low=0.5),
    Check("cp", "UP current of the 1-unit leg", "leg_unit_ua", "µA"),
    Check("cp", "largest UP to DN mismatch of a leg at vdd/2", "leg_mismatch_pct", "%"),
    Check("cp", "nominal static phase over the window and codes", "static_phase_nominal_ps", "ps", high=25),
    Check("cp", "UP against DN at the N = 8 code, window bottom", "pump_mismatch_bottom_pct", "%"),
    Check("cp", "UP against DN at the N = 8 code, window top", "pump_mismatch_top_pct", "%"),
    Check("cp", "static phase over 30 mismatch seeds", "static_phase_seeds_ps", "ps", high=25, optional=True),
    Check("cp", "unit current over 30 seeds, least", "unit_current_min_ua", "µA", optional=True),
    Check("cp", "filter leakage, pump idle", "filter_leak_na", "nA"),
    Check("lpf", "preset settling to 1 mV", "preset_settle_ns", "ns"),
    Check("lpf", "preset level above vdd/2", "preset_offset_mv", "mV"),
    Check("lpf", "gain step up", "gain_step_up_mv", "mV"),
    Check("lpf", "gain step down", "gain_step_dn_mv", "mV"),
    Check("vco", "ring start-up failures (bands 0 and 15)", "startup_failures", "", high=0, digits=0),
    Check("vco", "slowest start to the first ck0 edge", "start_ns_max", "ns"),
    Check("vco", "band 0 counts to spare at N = 8", "band0_spare_counts", "", low=SPARE_COUNTS, digits=0),
    Check("vco", "band 15 counts to spare at N = 4", "band15_spare_counts", "", low=SPARE_COUNTS, digits=0),
    Check("vco", "band 0 at the preset level", "f_band0_preset_ghz", "GHz"),
    Check("vco", "band 15 at the preset level", "f_band15_preset_ghz", "GHz"),
    Check("vco", "least reach from vdd/2, bands that search can choose", "least_reach_searchable_pct", "%",
          low=REACH_PCT),
    Check("vco", "least reach from vdd/2, every band", "least_reach_pct", "%"),
    Check("vco", "range, lowest frequency", "f_low_ghz", "GHz", high=1.6),
    Check("vco", "range, highest frequency", "f_high_ghz", "GHz", low=3.2),
    Check("vco", "least band overlap", "band_overlap_pct", "%", low=10),
    Check("phase_buf", "least ck0 swing, share of vdd", "swing_ck0_min", "", low=0.9),
    Check("phase_buf", "nominal quadrature error at 3.2 GHz", "quadrature_nominal_ps", "ps", high=6),
    Check("div", "ratio 8 at 3.2 GHz", "div_ratio_3g2", "", low=7.99, high=8.01),
    Check("div", "count error at N = 4, band 0 window top", "div_error_top_n4", "", high=0.01),
    Check("div", "count error at N = 8, band 0 window top", "div_error_top_n8", "", high=0.01),
    Check("loop model", "calibration cases that fail", "calibration_problems", "", high=0, digits=0),
    Check("loop model", "least bandwidth", "bw_min_mhz", "MHz", low=6.5),
    Check("loop model", "greatest bandwidth", "bw_max_mhz", "MHz", high=14),
    Check("loop model", "least phase margin", "pm_min_deg", "deg", low=55),
    Check("loop model", "relock from N = 6 to N = 8", "relock_us", "µs", high=3),
    Check("loop model", "relock, open-loop sequence before closing", "relock_open_us", "µs"),
    Check("loop model", "ring frequency error at the closing level, N = 8", "relock_level_error_pct", "%"),
    Check("loop model", "slow closed-loop pole at N = 8", "slow_pole_ns", "ns"),
)

# judged at every condition, the PFD-only ones among them, in a table of their own
PFD_CHECKS = (
    Check("pfd", "reset overlap at zero phase", "pfd_overlap_ps", "ps", low=25, high=45, digits=4),
    Check("pfd", f"shorter pulse, fb {PFD_STEP_PS} ps early", "pfd_overlap_lead_ps", "ps", digits=4),
    Check("pfd", f"shorter pulse, fb {PFD_STEP_PS} ps late", "pfd_overlap_lag_ps", "ps", digits=4),
    Check("pfd", f"net UP width, fb {PFD_STEP_PS} ps early", "pfd_lead_net_ps", "ps", digits=4),
    Check("pfd", f"net UP width, fb {PFD_STEP_PS} ps late", "pfd_lag_net_ps", "ps", digits=4),
    Check("pfd", f"net UP width per ps of phase over ±{PFD_STEP_PS} ps", "pfd_gain", "", low=1.0, high=1.2),
    Check("pfd", "least pulse swing, share of vdd", "pfd_swing_pct", "%", low=90, digits=4),
    Check("pfd", "largest UP to DN rise skew", "pfd_skew_ps", "ps", high=5, digits=2),
)


def judge(check, figures):
    """'pass', 'miss', 'not run' or 'not printed' for one check against one crossing's figures."""
    value = figures.get(check.figure)
    if value is None and check.optional:
        return "not run"
    if value is None or not math.isfinite(value):
        return "not printed"
    if check.low is not None and value < check.low:
        return "miss"
    if check.high is not None and value > check.high:
        return "miss"
    return "pass"


def close(check, figures, share=0.1):
    """Whether a passing figure lies within share of its limit's magnitude."""
    if judge(check, figures) != "pass":
        return False
    value = figures[check.figure]
    if check.low is not None and check.high is not None:
        return min(value - check.low, check.high - value) < share * (check.high - check.low)
    near_low = check.low is not None and check.low != 0 and value - check.low < share * abs(check.low)
    near_high = check.high is not None and check.high != 0 and check.high - value < share * abs(check.high)
    return near_low or near_high


def limit_text(check):
    unit = f" {check.unit}" if check.unit else ""
    if check.low is not None and check.high is not None:
        return f"{check.low:g} to {check.high:g}{unit}"
    if check.low is not None:
        return f"≥ {check.low:g}{unit}"
    if check.high == 0 and check.low is None:
        return "none"
    if check.high is not None:
        return f"≤ {check.high:g}{unit}"
    return "shown"


def cell(check, figures, corner=False):
    verdict = judge(check, figures)
    if verdict == "not run":
        return "not run"
    if verdict == "not printed":
        return "not rerun" if corner else "not printed"
    text = f"{figures[check.figure]:.{check.digits}g}" if check.digits else f"{figures[check.figure]:.0f}"
    return f"**{text}** miss" if verdict == "miss" else text


def miss_item(check, name, figures):
    """The misses list's line for one check at one crossing, or None where it passes or was not run."""
    verdict = judge(check, figures)
    if verdict not in ("miss", "not printed"):
        return None
    shown = "not printed" if verdict == "not printed" else f"{figures[check.figure]:.4g}"
    return f"{check.block} {check.figure} at {name} ({shown})"


def near_item(check, name, figures):
    if not close(check, figures):
        return None
    return f"{check.block} {check.figure} at {name} ({figures[check.figure]:.4g} against {limit_text(check)})"


def checks_of(result):
    return PFD_CHECKS if result.get("pfd_only") else CHECKS + PFD_CHECKS


def misses(results):
    found = []
    for result in results:
        if result.get("corner"):
            continue
        for check in checks_of(result):
            item = miss_item(check, result["crossing"]["name"], result["figures"])
            if item:
                found.append(item)
    return found
