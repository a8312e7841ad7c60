import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .model import CODE_MAX, CODE_MIN, CODE_TYPICAL
from .spice import Run, SimError, check_log, corners, parse_figures, simulate_or_refine, write_corner

DC_DECK = "cp_dc.sp"
# A run whose time step stalls on the bias start node is run once more with its largest step cut from 1 ns to
# 200 ps and a charge tolerance of 1e-18 C. At ff the step stalls 40 ps after the code and gain_dn edges at
# 4.2 us with either step limit, because trap's default charge tolerance is far above the start node's charge.
DC_STEP = "tran 100p 5300n 0 1n uic"
DC_FINE_STEP = "option chgtol=1e-18\ntran 100p 5300n 0 200p uic"
PARK_DECK = "cp_pulse.sp"
CELLS = ["cp_bias", "cp", "lpf"]
CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")
CODES = (CODE_MIN, CODE_TYPICAL, CODE_MAX)
SUFFIXES = ("a", "b", "c")
SEEDS = tuple(range(1, 31))
WINDOW_EDGE_V = 0.2
PARKED_LIMIT_PS = 3.0
MISMATCH_LIMIT_PCT = 13.0
RATIO_LIMIT_PCT = 3.0
COMMAND = "python3 -m edeclk.pump_dc --out doc/pump.md --dir build/pump_dc"
STATES = ("off", "up", "dn")
PER_CODE = ("iup", "idn", "offset_off", "offset_up", "offset_dn")
PER_RUN = ("iunit_ua", "divider_ohm", "gain_sink_ua", "gain_source_ua")


class PumpError(RuntimeError):
    pass


# MEASUREMENTS
def finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise PumpError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise PumpError(f"{what} is not finite")
    return value


def mismatch_pct(iup_ua, idn_ua):
    """UP-DN mismatch against their mean, in percent."""
    iup, idn = finite(iup_ua, "UP current"), finite(idn_ua, "DN current")
    if iup <= 0 or idn <= 0:
        raise PumpError(f"pump currents must be positive, got UP {iup} and DN {idn} uA")
    return 200 * (iup - idn) / (iup + idn)


def parked_phase_ps(charge_af_per_mv, offset_mv, iup_ua, idn_ua):
    """Static phase from both parked drain nodes: their charge per pulse over the mean pump current.

    aC over uA is ps, so the charge per mV times the follower's offset over the current gives ps directly.
    """
    charge = finite(charge_af_per_mv, "parked charge")
    offset = finite(offset_mv, "follower offset")
    if charge < 0:
        raise PumpError(f"parked charge must not be negative, got {charge} aC per mV")
    mismatch_pct(iup_ua, idn_ua)
    return charge * offset / ((float(iup_ua) + float(idn_ua)) / 2)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [finite(v, "value") for v in values]
    if not values:
        raise PumpError("no values to take the worst of")
    return max(values, key=abs)


def spread(values):
    values = [finite(v, "value") for v in values]
    if len(values) < 2:
        raise PumpError(f"a spread needs two values or more, got {len(values)}")
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def step_ratio(sink_ua, source_ua, iup_ua, idn_ua, weight):
    """Mean gain-step current over the pump's mean current a weight at a code of that weight.

    The two gain counts differ by the sink's and the source's steps together, so the trim sees their mean.
    """
    sink, source = finite(sink_ua, "gain step sink"), finite(source_ua, "gain step source")
    if sink <= 0 or source <= 0:
        raise PumpError(f"gain step currents must be positive, got sink {sink} and source {source} uA")
    mismatch_pct(iup_ua, idn_ua)
    weight = finite(weight, "code weight")
    if weight <= 0:
        raise PumpError(f"code weight must be positive, got {weight}")
    return (sink + source) / (float(iup_ua) + float(idn_ua)) * weight


def deviation_pct(values):
    """Largest deviation from the mean, with its sign, in percent of the mean."""
    mean = spread(values)[0]
    if mean <= 0:
        raise PumpError(f"a deviation needs a positive mean, got {mean}")
    return worst([100 * (finite(v, "value") - mean) / mean for v in values])


def split_codes(figures):
    """One DC run's figures as {code: {name: value}} plus the figures that do not depend on the code."""
    by_code = {}
    for code, suffix in zip(CODES, SUFFIXES):
        by_code[code] = {}
        for name in PER_CODE:
            key = f"{name}_{suffix}_{'ua' if name.startswith('i') else 'mv'}"
            if key not in figures:
                raise PumpError(f"the DC run printed no {key}")
            by_code[code][name] = finite(figures[key], key)
    common = {}
    for key in PER_RUN:
        if key not in figures:
            raise PumpError(f"the DC run printed no {key}")
        common[key] = finite(figures[key], key)
    return by_code, common


def distinct(records):
    """Every seed must draw its own devices, so no two seeds may give the same offsets."""
    keys = [tuple(round(r[code]["offset_off"], 4) for code in CODES) for r in records]
    if len(set(keys)) != len(keys):
        raise PumpError("two seeds gave identical offsets, so the seed option did not take")


# RUNS
def finished(folder, name):
    """Figures of an earlier run in this folder that reached its end mark, or None."""
    log = Path(folder) / f"{name}.log"
    if not log.exists():
        return None
    text = log.read_text(errors="replace")
    try:
        check_log(text, str(log))
    except SimError:
        return None
    return parse_figures(text)


def dc_run(folder, header, netlist, seed, vctrl, reuse=False):
    figures = finished(folder, "dc") if reuse else None
    if figures is not None:
        by_code, common = split_codes(figures)
        by_code.update(common)
        by_code["fine_step"] = (Path(folder) / "cp_dc_fine_step.sp").exists()
        return by_code
    bench = Run(folder, header, netlist, top=False)
    # The seed option is read before the header's, because ngspice keeps the first one it meets.
    (bench.folder / "seed.spice").write_text(f".option seed={seed}\n")
    codes = {f"code_{suffix}": code for code, suffix in zip(CODES, SUFFIXES)}
    params = {"vctrl_v": f"{vctrl:.4f}", **codes, "mismatch": 1}
    figures, fine = simulate_or_refine(bench, DC_DECK, params, "dc", DC_STEP, DC_FINE_STEP)
    by_code, common = split_codes(figures)
    by_code.update(common)
    by_code["fine_step"] = fine
    return by_code


def park_run(folder, header, netlist, code, vctrl, reuse=False):
    figures = finished(folder, "park") if reuse else None
    if figures is None:
        bench = Run(folder, header, netlist, top=False)
        figures = bench.simulate(PARK_DECK, {"vctrl_v": f"{vctrl:.4f}", "code": code, "mismatch": 0}, "park")
    if "parked_af_per_mv" not in figures:
        raise PumpError(f"the parked charge run printed no parked_af_per_mv ({folder})")
    return finite(figures["parked_af_per_mv"], "parked charge")


def stop_reason(log, failure):
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    for line in text.splitlines():
        if "timestep too small" in line.lower():
            return "time step too small" + line[line.lower().index("trouble"):].replace("trouble", ",") \
                if "trouble" in line else "time step too small"
    return str(failure)


def window(vdd):
    return (WINDOW_EDGE_V, round(vdd / 2, 4), round(vdd - WINDOW_EDGE_V, 4))


def characterise(folder, corner, seeds, workers, reuse=False):
    folder = Path(folder) / corner
    header, netlist = write_corner(corner, folder, CELLS)
    vdd = float(corners()[corner]["vdd"])
    points = window(vdd)
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for vctrl in points:
            for code in CODES:
                jobs[("park", code, vctrl)] = pool.submit(park_run, folder / f"park_{code}_{vctrl:.3f}",
                                                          header, netlist, code, vctrl, reuse)
        for vctrl in points:
            for seed in seeds:
                jobs[("dc", seed, vctrl)] = pool.submit(dc_run, folder / f"dc_{vctrl:.3f}_seed{seed:02d}",
                                                        header, netlist, seed, vctrl, reuse)
        results, failed = {}, []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except (SimError, PumpError) as failure:
                if key[0] == "park":
                    raise
                failed.append((key[1], key[2], stop_reason(folder / f"dc_{key[2]:.3f}_seed{key[1]:02d}" / "dc.log",
                                                           failure)))
    parked = {(code, vctrl): results[("park", code, vctrl)] for vctrl in points for code in CODES}
    records = {vctrl: [results[("dc", seed, vctrl)] for seed in seeds if ("dc", seed, vctrl) in results]
               for vctrl in points}
    for vctrl in points:
        distinct(records[vctrl])
    fine = [(seed, vctrl) for vctrl in points for seed in seeds
            if ("dc", seed, vctrl) in results and results[("dc", seed, vctrl)]["fine_step"]]
    return vdd, points, parked, records, failed, fine


def summarise(points, parked, records):
    rows = []
    for vctrl in points:
        for code in CODES:
            runs = [r[code] for r in records[vctrl]]
            phase = [parked_phase_ps(parked[(code, vctrl)], r["offset_off"], r["iup"], r["idn"]) for r in runs]
            rows.append({
                "vctrl": vctrl, "code": code, "parked": parked[(code, vctrl)],
                "off": spread([r["offset_off"] for r in runs]),
                "off_worst": worst([r["offset_off"] for r in runs]),
                "up_worst": worst([r["offset_up"] for r in runs]),
                "dn_worst": worst([r["offset_dn"] for r in runs]),
                "phase_worst": worst(phase),
                "iup": spread([r["iup"] for r in runs]),
                "idn": spread([r["idn"] for r in runs]),
                "mismatch": spread([mismatch_pct(r["iup"], r["idn"]) for r in runs]),
                "mismatch_worst": worst([mismatch_pct(r["iup"], r["idn"]) for r in runs]),
            })
    middle = points[len(points) // 2]
    bias = {key: spread([r[key] for r in records[middle]]) for key in PER_RUN}
    ratios = {
        "ratio_weight": [step_ratio(r["gain_sink_ua"], r["gain_source_ua"], r[CODE_MAX]["iup"], r[CODE_MAX]["idn"],
                                    CODE_MAX) for r in records[middle]],
        "ratio_unit": [step_ratio(r["gain_sink_ua"], r["gain_source_ua"], r["iunit_ua"], r["iunit_ua"], 1)
                       for r in records[middle]],
    }
    for key, values in ratios.items():
        bias[key] = spread(values)
        bias[key + "_worst_pct"] = deviation_pct(values)
    return rows, bias


# NOTE
NOTE = """# Charge pump

The pump drives the loop filter from seven binary legs of weight 1 to 64, and the trimmed codes in use run from
24 to 125 (about 29 to 155 µA). A weight is about 1.2 µA from a pair of two-fin sources (nmos_slvt at 1 µm for DN,
pmos_slvt at 500 nm for UP). Every leg is one instance of `cp_leg` whose devices scale with its weight, so every
leg runs its sources and its own switches at the same current density.

| Device in a leg | Size | Purpose |
|---|---|---|
| n and p sources | 2 fins a weight, slvt, 1 µm and 500 nm | the leg's current |
| UP and DN transmission gates to vctrl and to vdump | 1 n-fin and 1 p-fin a weight each, slvt | about 10 mV of drop at every code |
| switch gate enables on up, upb, dn and dnb | 1 n-fin and 1 p-fin a weight each, slvt | an unused leg gets no pulses |
| code inverter, bias gate enables, gate ties | 1 fin, lvt | static |

- **Steering.** Each leg steers its drains to vctrl while its pulse is high and to vdump otherwise, so its
  current is ready at the next edge. Because every leg has one switch fin a weight, every leg sees the same
  switch drop at its own current, and one replica serves every code.
- **Switch gate enables.** A leg that is off passes no pulses to its switches. Its dump switches stay on and
  its drains stay at vdump, so only the legs in use move their drains between vdump and vctrl.
- **Gate load.** up, upb, dn and dnb each carry the diffusion of 127 n-fins and 127 p-fins of switch gate
  enables, and through them the gates of the legs in use, up to 127 n-fins and 127 p-fins.
- **Replica.** A leg of weight 64 with its switches held on into the replica node is held at vctrl by an
  amplifier that sets the p legs' gate bias (vbpr). With 128 fins on each side, its mismatch is under half
  that of code 24's legs.
- **Replica amplifier.** Both input pairs (256 fins) fold into mirrors of 32 fins at 500 nm (p) and 1 µm (n),
  so the output can reach the p bias that either window end needs at ss, whatever the input level. Each
  pair runs on 12 µA so that the mirrors add less offset than the pairs, and 25 pF on vbpr sets the loop's
  dominant pole. The replica and its amplifier draw about 100 µA, small next to the follower's 0.9 mA.
- **Dump follower.** vdump is held at vctrl by a unity-gain amplifier with complementary input pairs and 2 pF
  on its output. While idle it takes the difference of the UP and DN currents. A drain node parked at vdump
  carries C·(vdump − vctrl), which it dumps onto vctrl at every pulse, and the charges of both nodes add.

## Shared switches and the first replica

The first pump shared one pair of 24-fin switches among all legs, and its replica of 24 units had switches of
half that size, so UP matched DN at code 24 only. At code 125 at ss with vctrl at 0.465 V the shared switch
dropped 40 to 48 mV, and UP fell 24% below DN on average and 31% at the worst of 30 seeds. At code 24 the
replica's 24-fin sources gave most of the random mismatch, and UP-DN reached +22% at ff mid-window.

Two further faults showed once the legs had their own switches.

- The first replica amplifier drove vbpr straight from its input pairs' mirrors, so its output could not go
  below the n pair's tail or above the p pair's. At ss with no mismatch the replica sat 77 mV below vctrl at
  0.465 V, and UP-DN was −12% at 0.465 V and +5% at 0.2 V at every code (`benches/cp_dc.sp`, schematic). The
  folded amplifier holds the replica within 4 mV of vctrl with no mismatch, and within 6.7 to 8.4 mV sigma
  over 30 seeds at the ss window ends.
- With every leg's switches toggling, the idle legs' drains also moved between vdump and vctrl. The parked
  charge at code 24 and 0.2 V rose to 24.6 aC/mV at tt and 26.8 aC/mV at ss, and the follower's share of the
  static phase reached 3.39 ps at tt and 5.07 ps at ss against its 3 ps (this script on that netlist,
  schematic). The switch gate enables take the idle legs out of it.

## Dump follower

The first follower used single 8-fin input devices on a 19 µA tail, and its offset reached 55 mV over 30 seeds
at tt and −66 mV at code 125 at ss. The parked charge then cost far more static phase than the specification's
stack allows. The follower is now sized for that term:

| Device | Size | Units | Purpose |
|---|---|---|---|
| input pairs, n and p | 2048 fins, rvt, 40 nm | 256 | offset of about 1.3 mV a pair |
| mirror loads | 1024 fins, slvt, 100 nm, 175 Ω at each source | 256 | load mismatch halved by degeneration |
| tails | 768 fins on vbn and vbp | 768 | about 460 µA, so one pair holds the idle imbalance within a few mV |

- In a follower the output-side input device runs with its Vds equal to the pair's Vgs. Large slvt devices in
  weak inversion left only 40 to 60 mV there and went into triode at the window ends, so the pairs are rvt.
- At 0.2 V only the p pair works and at vdd − 0.2 V only the n pair, so each pair alone must meet the offset.
  The closed-loop output conductance is 6 to 9 mS at ss with one pair, from the offsets with UP and with DN.
- The follower adds 77 fF to vctrl at mid-rail, under 4% of C2, and costs about 0.4 mW.

We measure the parked charge with vdump forced 10 mV above and then below vctrl while equal 100 ps UP and DN
pulses run at 400 MHz (`benches/cp_pulse.sp`). The pulses start 2.8 µs after the supply ramp, once the
replica amplifier has brought vbpr down from the supply at every corner. The difference in charge per pulse over the 20 mV step is the
charge per mV of both nodes, with the pump's own mismatch and switch charge taken out. The static phase from
the follower is that charge times the follower's idle offset over the mean of the UP and DN currents at that
code (aC over µA is ps). The architecture gives this term 3 ps within the 5 ps for charge injection,
feedthrough and charge sharing.

## Bias

The bias is a beta multiplier whose diode runs at the pump's n unit density, so vbn sets the unit current directly.
The first core spread the unit current 3.4:1 over 30 seeds. Its pair rested on a PTAT drop of about 50 mV with 8-fin
devices, and the offset of its PMOS mirror copied straight into the vbn diode. The present core keeps the same kind
of PTAT current over corners and cuts both terms.

- Core pair. The diode Nd1 has 32 units and the degenerated device Nk1 2048 units (K of 64), over 10.4 kOhm.
- Core mirror. 128 units a side at a quarter of the pump density, each over a 6 kOhm source resistor. The
  degeneration cuts the mirror's offset and also keeps Nk1 near the edge of saturation at ss, where the first core
  had it, so the nominal unit current holds at every corner.
- vbp. A 32-unit copy of vbn feeds a 32-unit p diode at the pump's p unit density.
- Start-up. A p pull-up gated by vbn holds the start node high while vbn is low, and an n device kicks the core
  through the start node. Once the core runs, an 8-unit copy of vbn sinks 4.8 uA against the pull-up's 0.5 uA, and the
  start node sits at 6 to 20 mV.
- Supply current 57 to 59 uA (about 41 uW at tt), against 10 uA in the first core.

Nominal unit current, with copies of code 24's size at vdd/2 (benches/cp_bias_op.sp, schematic, no mismatch).

| corner | n unit, first core | n unit | p unit, first core | p unit |
|---|---|---|---|---|
| tt_25C_0v70 | 1.214 uA | 1.216 uA | 1.225 uA | 1.208 uA |
| ss_125C_0v665 | 1.153 uA | 1.159 uA | 1.215 uA | 1.125 uA |
| ff_n40C_0v735 | 1.232 uA | 1.205 uA | 1.218 uA | 1.216 uA |

The p unit sets only the amplifier tails, since the replica sets UP and the gain step has a bias branch of its own
(gain step, below). It reads 7% low at ss.

Spread over seeds 1 to 30 (benches/cp_bias_op.sp with .option seed=N and mismatch=1, vt_sigma 15 mV, schematic).
Each copy has the size of code 24 (48 units), so the figure holds the bias and the copy's own offset against the
diode, as the least code sees them.

| corner | n unit min | n unit max | n unit sigma | p unit min | p unit max | p unit sigma | first core n unit |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 1.061 uA | 1.305 uA | 4.5% | 1.003 uA | 1.279 uA | 5.3% | 0.491 to 1.590 uA |
| ss_125C_0v665 | 1.078 uA | 1.214 uA | 2.5% | 1.009 uA | 1.166 uA | 3.2% | 0.729 to 1.293 uA |
| ff_n40C_0v735 | 1.005 uA | 1.324 uA | 6.0% | 0.941 uA | 1.311 uA | 7.2% | 0.287 to 1.805 uA |

The n unit spans -12/+8% at tt, -7/+5% at ss and -16/+11% at ff about its mean. The cold corner is the worst,
since its PTAT drop is smallest and gm/Id largest. The UP and DN currents at code 24 over the same seeds are in the
pump's DC table below.

Start-up from a supply ramp of 100 ps (benches/bias_start.sp, schematic), time until the unit current stays within
5% of its final value.

| corner | no mismatch | seeds 1 to 10 |
|---|---|---|
| tt_25C_0v70 | 47 ns | 46 to 48 ns |
| ss_125C_0v665 | 64 ns | 62 to 66 ns |
| ff_n40C_0v735 | 28 ns | 27 to 29 ns |
| ss at -40 C | 71 ns | 69 to 74 ns |

The first core's start device never conducted, and it crept up on leakage in 478 to 1442 ns. From a 1 us ramp the
present core follows the supply and settles within 5% by 855 to 868 ns at ss -40 C and ff (seeds 0 to 3), before
the ramp ends.

## Tracking onset

track_en rises on the reference edge on which locked rises (no extra lock windows). The OTA then integrates the
band residual that calibration leaves, vctrl 36 to 50 mV from vdd/2, onto vtrack. To keep the ring on frequency
while vtrack ramps, the main loop moves vctrl the other way at K_track / KVCO of vtrack's rate, so the pump must
deliver a steady net current. That is a standing phase offset of about C_total · (K_track / KVCO) · I_OTA ·
T_ref / (C_track · Icp), which adds to the pump's own static phase. It peaks 220 to 960 reference cycles after
the onset and fades with the tracking loop's time constant of 10 to 24 µs. At ss the OTA's sinking limit
(24 nA) clips the ramp, so the offset stands on a plateau instead of a peak.

The blocks bench prints the greatest such offset as track_onset_offset_ps. The model closes the loop as in
relock, in the band that calibration chooses at each ratio from 4 to 8, and runs on for 4800 reference cycles
from the onset, once with track_en high and once with it low. The figure is the largest difference between
the two phase errors, each averaged over a 16-cycle lock window.

| Figure | tt_25C_0v70 | ss_125C_0v665 | ff_n40C_0v735 |
|---|---|---|---|
| onset offset, worst ratio (ps) | 7.69 | 6.92 | 6.71 |
| at ratio, band | 5, 4 | 6, 1 | 6, 7 |
| pump bench, worst seed (ps) | 9.45 | 9.94 | 10.75 |
| sum (ps) | 17.14 | 16.86 | 17.46 |

Every sum is under the specification's 25 ps, so track_en rises with locked and the ramp is not limited. The
onset figures are model figures, fitted to each corner's block runs on the schematic
(`signoff sim signoff/edeclk.toml blocks --corner C`, on edfb1aa at ss and ff). At tt the blocks bench ran on
bb6a848, whose onset run was 1200 cycles long. The same figure, 7.69 ps, comes from the model on edfb1aa with
the committed tt fit and that run's OTA limit and reset level. The pump figures are the static phase rows of the
release run on fe7e236 (schematic, 30 seeds), and circuits/ has not changed since.

## Gain step

The gain-step sink and source in the filter take their gates from a bias branch of their own in `circuits/lpf.sp`,
so that vbn and vbpr never carry the mirrors' gates. A copy of the unit current from vbn feeds the branch's p diode,
which sets the source, and a p copy of that feeds its n diode, which sets the sink. The branch and both mirrors run
only while preset is high. In lock the filter draws 0.17 µA from the supply at tt with the pump idle, against
735 µA when the mirrors ran all the time (the circuit of `benches/lpf_closing.sp` with preset held low, on 56fb3cf and c89fc09,
schematic).

| Device | Size | Purpose |
|---|---|---|
| unit copy | 256 fins, slvt, 1 µm, at the pump's n density | about 160 µA into the branch at tt |
| copy gate filter | 5 kΩ and 2 pF from vbn | spreads the copy's switching charge over 10 ns |
| dummy on the copy gate | 88 fins, slvt, 1 µm, source and drain on the inverted enable | returns the copy's channel charge |
| cut | 32 fins, lvt | opens the copy's drain with preset low |
| p diode, p copy, n diode | 512 fins each, slvt, 500 nm (p) and 1 µm (n) | half the pump's density |
| sink and source | 1200 fins each, at the diodes' density | about 365 µA each, a step of 0.05 V at tt |
| parks | 8 fins, lvt | hold both mirror gates at their rails with preset low |

- **Enable.** The branch takes the preset drive one stage after the gate lines, beside the rails, so it turns on
  after the filter's gates have closed at a write and off after they have opened at closing.
- **Steering.** The sink's and source's steering switches take the gain level gated by the gate lines, so at
  closing both mirrors turn to their supplies with the rails, and the gain pins, which the logic releases one
  reference cycle after preset, no longer steer anything once preset is low.
- **Switching charge.** As the cut opens or closes, the copy moves between triode and saturation and its gate takes
  or gives about 25 fC. Straight on vbn that moved vbn by 8 to 11 mV at a write and at closing. The dummy, a third
  of the copy's channel, returns most of the charge, and the filter spreads the rest.
- **Density.** At the pump's own density the p diode's drop left the copy and the p copy near the edge of
  saturation at ss and 125 °C, and both steps came out 13% small there. At half density the two steps sum to
  within 2.2% of the always-on mirrors' at every corner.
- **Ratio.** The trim rests on the gain step over the pump's current a weight. The tables below give it over the
  pump's current at code 125, where the legs' own mismatch is least, and over the two-fin unit copy, which carries
  about 10% of its own mismatch. It spreads by more than the budget's ±3% (doc/failures.md, gain-step bias branch).
- **vctrl gates.** With the sink no longer kicking at closing, the vctrl preset gates' own charge showed at the
  lower level at ff (−0.13 mV at 1 ns). The p gate is now 76 fins against the n gate's 64.

Moves at a write (preset rising at 20 ns from lock) and at closing (preset falling, the gain level one reference
cycle later), with the pump idle at code 56 (`benches/lpf_closing.sp` at each corner with gain_dn and gain_up as
its parameters, with the corner header and cells that `edeclk/spice.py` writes, schematic). The figures are on
b02f50f, and before is the always-on lpf of c89fc09 in the same bench. The write figures include vctrl's own move
from mid-rail to the preset level, 6 mV at ss, which alone moves vbpr by 0.9 mV.

| Corner | Level | vctrl at 1 ns, before (mV) | after (mV) | vctrl at 20 ns, before (mV) | after (mV) | vbn peak at closing, before (mV) | after (mV) |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | -1 | -0.883 | -0.051 | -0.007 | -0.023 | 6.63 | 0.17 |
| tt_25C_0v70 | 0 | -0.037 | +0.004 | -0.011 | -0.009 | 0.03 | 0.17 |
| tt_25C_0v70 | +1 | +0.774 | +0.070 | -0.005 | +0.007 | 1.46 | 0.17 |
| ss_125C_0v665 | -1 | -0.715 | -0.023 | -0.008 | -0.012 | 9.27 | 0.03 |
| ss_125C_0v665 | 0 | -0.010 | +0.026 | -0.003 | -0.001 | 0.01 | 0.03 |
| ss_125C_0v665 | +1 | +0.671 | +0.089 | +0.009 | +0.014 | 1.30 | 0.03 |
| ff_n40C_0v735 | -1 | -0.855 | -0.088 | -0.080 | -0.038 | 4.67 | 0.28 |
| ff_n40C_0v735 | 0 | -0.071 | -0.021 | -0.024 | -0.018 | 0.05 | 0.28 |
| ff_n40C_0v735 | +1 | +0.731 | +0.052 | +0.017 | +0.003 | 1.03 | 0.29 |

| Corner | vbn peak at write (mV) | 100 ns later (mV) | vbpr peak at write (mV) | 100 ns later (mV) | vbn at closing, 100 ns later (mV) | vbpr peak at closing (mV) | 100 ns later (mV) |
|---|---|---|---|---|---|---|---|
| tt_25C_0v70 | 0.06 | +0.004 | 0.17 | +0.17 | -0.034 | 0.21 | +0.039 |
| ss_125C_0v665 | 0.16 | -0.040 | 0.91 | +0.89 | -0.013 | 0.03 | +0.020 |
| ff_n40C_0v735 | 0.14 | +0.016 | 0.09 | +0.07 | -0.030 | 0.38 | +0.032 |

The before runs moved vbpr by 0.40, 0.97 and 0.29 mV at a write at tt, ss and ff, all from vctrl's move. Both mirror
gates are within 0.01 mV of their final levels 250 ns after preset rises. The closing figures at 100 ns are the
worst over the three levels.

Gain steps and preset settling (`benches/lpf_preset.sp`, schematic, on b02f50f and c89fc09). The slowest step is the
down step, 34.7 reference cycles at ss against 33.8 before.

| Corner | step up, before (mV) | after (mV) | step down, before (mV) | after (mV) | down step, before (ns) | after (ns) |
|---|---|---|---|---|---|---|
| tt_25C_0v70 | 52.4 | 51.7 | 51.5 | 52.5 | 73.9 | 82.1 |
| ss_125C_0v665 | 67.1 | 64.2 | 64.2 | 65.0 | 84.5 | 86.8 |
| ff_n40C_0v735 | 41.3 | 41.2 | 40.6 | 42.4 | 61.5 | 71.9 |
"""


def table_rows(rows):
    lines = ["| vctrl (V) | code | parked charge (aC/mV) | idle offset mean (mV) | sd (mV) | worst (mV) "
             "| static phase worst (ps) | offset with UP worst (mV) | with DN worst (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        mean, sd, _, _ = row["off"]
        lines.append(f"| {row['vctrl']:.3f} | {row['code']} | {row['parked']:.1f} | {mean:+.2f} | {sd:.2f} "
                     f"| {row['off_worst']:+.2f} | {row['phase_worst']:+.2f} | {row['up_worst']:+.1f} "
                     f"| {row['dn_worst']:+.1f} |")
    lines += ["", "| vctrl (V) | code | UP mean (µA) | UP range (µA) | DN mean (µA) | DN range (µA) "
              "| UP-DN sd (%) | UP-DN worst (%) |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        up, dn = row["iup"], row["idn"]
        lines.append(f"| {row['vctrl']:.3f} | {row['code']} | {up[0]:.1f} | {up[2]:.1f} to {up[3]:.1f} "
                     f"| {dn[0]:.1f} | {dn[2]:.1f} to {dn[3]:.1f} | {row['mismatch'][1]:.1f} "
                     f"| {row['mismatch_worst']:+.1f} |")
    return lines


def note(results, seeds):
    lines = [NOTE.rstrip(), ""]
    lines += ["## Results over seeds", "",
              f"Schematic runs over seeds {seeds[0]} to {seeds[-1]} at every corner, each from a supply ramp "
              "(`benches/cp_dc.sp`). The idle offset is vdump − vctrl with both pulses low, and the static "
              f"phase is the follower's share, whose budget is {PARKED_LIMIT_PS:g} ps.", ""]
    for corner, (vdd, rows, bias, failed, fine) in results.items():
        worst_phase = max(abs(r["phase_worst"]) for r in rows)
        worst_mismatch = worst([r["mismatch_worst"] for r in rows])
        lines += [f"### {corner}", "",
                  f"Worst static phase from the parked charge is {worst_phase:.2f} ps, and the worst UP-DN "
                  f"mismatch is {worst_mismatch:+.1f}% (the pump's share of the static phase allows "
                  f"{MISMATCH_LIMIT_PCT:g}%). The gain step's ratio to the pump's current a weight at code "
                  f"{CODE_MAX} lies within {bias['ratio_weight_worst_pct']:+.2f}% of its mean over the seeds "
                  f"(the bandwidth budget allows ±{RATIO_LIMIT_PCT:g}%).", ""]
        for seed, vctrl, why in failed:
            lines += [f"Seed {seed} at {vctrl} V did not run and is left out of the tables ({why}).", ""]
        for seed, vctrl in fine:
            lines += [f"Seed {seed} at {vctrl} V stalled its time step on the bias start node with a largest step "
                      "of 1 ns and was run again with 200 ps and a charge tolerance of 1e-18 C. Its figures are in "
                      "the tables.", ""]
        lines += table_rows(rows)
        lines += ["", "| Bias at vdd/2 | mean | sd | min | max |", "|---|---|---|---|---|"]
        names = {"iunit_ua": "unit current (µA)", "gain_sink_ua": "gain step sink (µA)",
                 "gain_source_ua": "gain step source (µA)", "divider_ohm": "preset divider (Ω)",
                 "ratio_weight": f"gain step over the pump's current a weight at code {CODE_MAX}",
                 "ratio_unit": "gain step over the two-fin unit copy"}
        for key, label in names.items():
            mean, sd, low, high = bias[key]
            lines.append(f"| {label} | {mean:.4g} | {sd:.2g} | {low:.4g} | {high:.4g} |")
        lines.append("")
    lines.append(f"Generated by `{COMMAND}` from the schematic; rerun it whenever the circuits change.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pump's DC figures over mismatch seeds at every corner")
    parser.add_argument("--out", default="doc/pump.md")
    parser.add_argument("--dir", default="build/pump_dc")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner, repeatable")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="seeds 1 to this count")
    parser.add_argument("--reuse", action="store_true", help="take runs that reached their end mark from --dir")
    args = parser.parse_args(argv)

    seeds = tuple(range(1, args.seeds + 1))
    results = {}
    try:
        for corner in args.corner or CORNERS:
            vdd, points, parked, records, failed, fine = characterise(Path(args.dir).resolve(), corner, seeds,
                                                                      args.workers, args.reuse)
            rows, bias = summarise(points, parked, records)
            results[corner] = (vdd, rows, bias, failed, fine)
    except (SimError, PumpError) as failure:
        print(f"pump DC run failed: {failure}", file=sys.stderr)
        return 1
    Path(args.out).write_text(note(results, seeds))
    failures = [(corner, seed, vctrl, why) for corner, result in results.items() for seed, vctrl, why in result[3]]
    for corner, seed, vctrl, why in failures:
        print(f"{corner} seed {seed} at {vctrl} V failed: {why}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
