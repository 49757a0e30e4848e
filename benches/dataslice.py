#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dataslice.py: model, vref and lane benches of the slice
# ---------------------------------------------------------------------------
"""Command benches `model`, `vref` and `lane` of signoff/dataslice.toml.

    python3 benches/dataslice.py vref|model|lane

Each runs at the corner that signoff sets and measures the blocks it needs
again, because benches share no results.
"""

import concurrent.futures
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import agreement, histogram, measure, peak, sweep, tables, waveform  # noqa: E402
import front  # noqa: E402
import lane  # noqa: E402
import odt_trim  # noqa: E402
import zq as zq_bench  # noqa: E402

MODEL_STEP = 5e-12
VREF_MID = 64                 # DAC code of the characterisation decks


# ---------------------------------------------------------------- characterisation

class Characterisation:
    """Block runs at the corner that every mode needs."""

    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd

    def codes(self):
        corner = self.corner
        search = zq_bench.find_code(self.vdd, corner.header, corner.netlist,
                                    os.path.join(corner.folder, "zq"))
        self.zq, self.zq_leg_ohm = search["code"], search["leg_ohm"]
        self.zq_decisions = search["decisions"]
        pullup = zq_bench.find_pullup_code(self.vdd, corner.header, corner.netlist,
                                           os.path.join(corner.folder, "zq"), self.zq)
        self.pu, self.pu_decisions = pullup["code"], pullup["decisions"]
        trim = odt_trim.trim_code(self.vdd, corner.header, corner.netlist, corner.folder, self.zq)
        self.trim, self.trim_decisions = trim["code"], [int(bit) for bit in trim["bits"]]

    def front_end(self, pool, strobe=False, idle=False, lean=False):
        """Pulse decks of every termination and the slicer thresholds, and on
        request the strobe table and the idle exit, run side by side.  Lean
        pulse decks give v(dq) and v(xs.att) only."""
        corner, vdd = self.corner, self.vdd
        vref = float(histogram.dac_vref(VREF_MID, vdd))
        pad = (vref - histogram.ATTEN_OFFSET * vdd) / histogram.ATTEN_GAIN
        pulse = lane.pulse_lean if lean else lane.pulse_run
        jobs = {ohm: pool.submit(pulse, corner, self.zq, self.pu, ohm, self.trim)
                for ohm in lane.TERMINATIONS}
        jobs["thresholds"] = pool.submit(front.thresholds, vdd, corner.header, corner.netlist,
                                         corner.folder, vref, pad)
        if strobe:
            jobs["strobe"] = pool.submit(lane.dqs_table, corner, self.zq, self.pu, self.trim)
        if idle:
            jobs["idle"] = pool.submit(front.idle_exit, vdd, corner.header, corner.netlist, ROOT,
                                       corner.folder, vref)
        done = {name: job.result() for name, job in jobs.items()}
        self.pulses = {ohm: done[ohm] for ohm in lane.TERMINATIONS}
        self.thresholds = done["thresholds"]
        if strobe:
            self.table, self.strobe_edge = done["strobe"]
        if idle:
            self.idle = done["idle"]

    def responses(self, rng):
        """Edge and aggressor responses at att and at the pad, per termination,
        and the amplitude distribution at att."""
        self.att, self.pad, self.levels, self.waves = {}, {}, {}, {}
        for ohm, columns in self.pulses.items():
            t = columns["time"]
            self.att[ohm] = second_order(t, columns["v(xs.att)"])
            self.pad[ohm] = second_order(t, columns["v(dq)"])
            high, responses = self.att[ohm]
            self.levels[ohm], self.waves[ohm] = waveform.model_levels(
                high, responses, rng, lane.UI, MODEL_STEP, lane.PULSE_SPACING)


def second_order(t, node):
    """High level and responses of a node, with the edges that follow one UI
    after another, as the pulse deck's isolated bits give them."""
    high, responses = waveform.pulse_responses(t, node, lane.UI, MODEL_STEP, lane.PULSE_DECK)
    responses = dict(responses)
    responses.update(waveform.short_responses(t, node, lane.UI, MODEL_STEP, lane.PULSE_DECK, high,
                                              responses))
    return high, responses


def train_vref(found, rng):
    """Histogram training on the model, with the monitor's own threshold."""
    vdd = found.vdd
    monitor_offset = -found.thresholds["monitor"]

    def counts(termination, samples):
        return histogram.monitor_counts(found.levels[termination], vdd, samples, rng,
                                        offset=monitor_offset,
                                        noise_sigma=lane.SAMPLES_NOISE_MV * 1e-3)
    return histogram.train(counts, list(lane.TERMINATIONS))


def full_sweep(found, termination, vref_code):
    """Errors of the data slicers at every code, sampled at the centre of the
    window that a strobe sweep finds at the trained code."""
    wave, victim = found.waves[termination]
    return sweep.full_sweep(wave, victim, lane.UI, MODEL_STEP, lane.PULSE_SPACING, found.vdd,
                            vref_code, found.thresholds["even"], found.thresholds["odd"])


# ---------------------------------------------------------------- logic on the model

HARNESS = os.path.join(ROOT, "build", "verilator", "model_top", "Vmodel_top")
LOGIC_SEED = 11
CORE_HZ = 100e6
SETTLE_MARGIN = 2             # idle-exit settling count against the slowest path
MODEL_BITS = 1_000_000        # bits of each long run, over the eight slices


def whole_strobe_table(table):
    """Delay of all 256 codes from the 64 that the strobe table measures.

    Taps 8 to 31 are not simulated: they take tap 7's delay plus the mean
    step of taps 0 to 7, which only matters to the logic's sweep, because the
    shortest code of every phase lies among the first 64.
    """
    coarse = [table[tap << 3] for tap in range(lane.DQS_TAPS)]
    step = (coarse[-1] - coarse[0]) / (lane.DQS_TAPS - 1)
    whole = {}
    for tap in range(32):
        base = coarse[tap] if tap < lane.DQS_TAPS else coarse[-1] + (tap - lane.DQS_TAPS + 1) * step
        for fine in range(8):
            whole[(tap << 3) + fine] = base + table[fine] - table[0]
    return whole


def logic_tables(found, folder, termination, vref_code):
    """The sampler's tables at the corner, the strobe's at one termination and Vref."""
    pull_up = getattr(found, "pu_decisions", None)
    if pull_up is None or len(pull_up) != 2 * tables.ZQ_CODES:
        raise SystemExit("dataslice.py: the pull-up search gave no 64 decisions for the "
                         "logic's tables")
    vdd = found.vdd
    monitor = tables.monitor_table(found.levels, vdd, offset=-found.thresholds["monitor"])
    columns = found.pulses[termination]
    edges = peak.from_deck(columns["time"], columns["v(xs.att)"], lane.UI, MODEL_STEP,
                           lane.PULSE_DECK)
    data_delay = waveform.amplifier_delay(columns["time"], columns["v(xs.att)"],
                                          columns["v(xs.ampp)"] - columns["v(xs.ampn)"],
                                          lane.UI, lane.PULSE_DECK)
    vref = float(histogram.dac_vref(vref_code, vdd))
    wave, victim = found.waves[termination]
    offsets = (found.thresholds["even"], found.thresholds["odd"])
    centre, _ = waveform.eye_centre(wave, victim, lane.UI, MODEL_STEP, vref + 0.5 * sum(offsets),
                                    lane.PULSE_SPACING)
    strobe = tables.strobe_table(edges, whole_strobe_table(found.table), data_delay,
                                 found.strobe_edge, centre, vref, offsets=offsets)
    decisions = tables.zq_table(found.zq_decisions[:32], found.zq_decisions[32:],
                                found.trim_decisions, pull_up[:32], pull_up[32:])
    os.makedirs(folder, exist_ok=True)
    tables.write_tables(folder, monitor, strobe, decisions)


def run_logic(folder, name, arguments):
    """The logic and its sampler under Verilator; figures printed as name = value."""
    if not os.access(HARNESS, os.X_OK):
        raise SystemExit(f"dataslice.py: no Verilator harness {HARNESS}, run make verilate")
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    result = subprocess.run([HARNESS, *arguments], cwd=path, capture_output=True, text=True)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(\w+) = (-?[0-9.]+)\s*$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or figures.get("harness_done") != "1":
        raise SystemExit(f"dataslice.py: the logic run {name} failed, see {path}/run.log")
    return {key: float(value) for key, value in figures.items()}


def logic_training(found, mode="train", extra=()):
    """Codes that the logic finds on the model at this corner.

    The strobe table depends on the termination and Vref that training finds,
    so the tables are written for the model's own result first and written
    again, and training run again, when the logic found otherwise.
    """
    folder = os.path.join(found.corner.folder, "logic")
    python = train_vref(found, np.random.default_rng(lane.SEED))
    if python.timed_out:
        raise SystemExit("dataslice.py: the model's own training timed out")
    assumed = (python.termination, python.vref_code)
    for attempt in range(2):
        logic_tables(found, os.path.join(folder, "tables"), *assumed)
        figures = run_logic(folder, f"train_{attempt}",
                            [f"+tables={os.path.join(folder, 'tables')}", f"+mode={mode}",
                             f"+seed={LOGIC_SEED}", *extra])
        found_codes = (int(figures["termination_ohm_0"]), int(figures["vref_code_0"]))
        if found_codes == assumed:
            return figures, python
        assumed = found_codes
    raise SystemExit(f"dataslice.py: the logic trained {found_codes} on tables made for {assumed}")


# ---------------------------------------------------------------- modes

def vref_mode(corner):
    rng = np.random.default_rng(lane.SEED)
    found = Characterisation(corner)
    found.codes()
    print(f"zq_code = {found.zq}")
    print(f"odt_trim_code = {found.trim}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        found.front_end(pool, lean=True)
    for name in front.SLICERS:
        print(f"threshold_{name}_mv = {found.thresholds[name] * 1e3:.2f}")
    print(f"amplifier_gain = {found.thresholds['gain']:.3f}")
    found.responses(rng)

    result = train_vref(found, rng)
    if result.timed_out:
        raise SystemExit("dataslice.py: histogram training timed out at every termination")
    print(f"termination_ohm = {result.termination}")
    print(f"vref_code = {result.vref_code}")
    try:
        errors, centre, width = full_sweep(found, result.termination, result.vref_code)
        reference = sweep.error_free_centre(errors)
    except ValueError as error:
        raise SystemExit(f"dataslice.py: full sweep: {error}")
    print("reference: the full sweep samples at the centre of the window that a strobe sweep "
          "finds at the trained Vref")
    print(f"sweep_centre_code = {reference:.1f}")
    print(f"sweep_phase_ps = {centre * 1e12:.1f}")
    print(f"sweep_window_ps = {width * 1e12:.1f}")
    print(f"error_mv = {sweep.vref_error_mv(result.vref_code, reference, found.vdd):.2f}")

    # Vref budget: the histogram's term is the spread of the fine step's code
    # over 32 draws of the monitor, the offsets' term takes the slicers'
    # stated spread through the gain measured on the threshold ramp, and the
    # asymmetry is that of the trained termination's isolated bits at att.
    vdd, termination, deck = found.vdd, result.termination, lane.PULSE_DECK
    code = sweep.code_volts(vdd)
    probability = histogram.monitor_probability(found.levels[termination], vdd,
                                                offset=-found.thresholds["monitor"],
                                                noise_sigma=lane.SAMPLES_NOISE_MV * 1e-3)
    columns = found.pulses[termination]
    try:
        spread = sweep.trained_code_spread(probability, histogram.FINE_SAMPLES, range(101, 133))
        offset = sweep.offset_sigma(peak.SLICER_OFFSET_SIGMA, found.thresholds["gain"])
        asymmetry = sweep.isolated_asymmetry(columns["time"], columns["v(xs.att)"], lane.UI,
                                             deck.first, deck.zero_bit, deck.one_bit,
                                             deck.spacing)
    except ValueError as error:
        raise SystemExit(f"dataslice.py: Vref budget: {error}")
    budget = sweep.VrefBudget(sweep.ROUNDING_SIGMA * code, spread * code, offset, asymmetry)
    for name in ("rounding", "histogram", "offset"):
        print(f"budget_{name}_sigma_mv = {getattr(budget, name) * 1e3:.2f}")
    print(f"budget_random_3sigma_mv = {budget.random_3sigma * 1e3:.2f}")
    print(f"budget_asymmetry_mv = {budget.asymmetry * 1e3:.2f}")
    print(f"budget_total_mv = {budget.total * 1e3:.2f}")


def print_codes(found, figures, python):
    """Codes the logic found, with the model's own training beside them."""
    codes = {
        "zq_code": int(figures["zq_code"]),
        "pu_code": int(figures["pu_code"]),
        "odt_trim_code": int(figures["odt_trim_code"]),
        "termination_ohm": int(figures["termination_ohm_0"]),
        "vref_code": int(figures["vref_code_0"]),
        "dqs_code": int(figures["dqs_code_0"]),
    }
    for name, value in codes.items():
        print(f"{name} = {value}")
    if (codes["zq_code"], codes["odt_trim_code"]) != (found.zq, found.trim):
        raise SystemExit(f"dataslice.py: the logic's ZQ and trim codes {codes['zq_code']}, "
                         f"{codes['odt_trim_code']} differ from the searches' {found.zq}, {found.trim}")
    if codes["pu_code"] != found.pu:
        raise SystemExit(f"dataslice.py: the logic's pull-up code {codes['pu_code']} differs "
                         f"from the search's {found.pu}")
    print(f"model_vref_code = {python.vref_code}")
    print(f"model_termination_ohm = {python.termination}")
    return codes


def strobe_target(found, termination, vref_code):
    """The model's own strobe code: centre of its window at the trained Vref."""
    wave, victim = found.waves[termination]
    vth = (histogram.dac_vref(vref_code, found.vdd)
           + 0.5 * (found.thresholds["even"] + found.thresholds["odd"]))
    centre, width = waveform.eye_centre(wave, victim, lane.UI, MODEL_STEP, vth, lane.PULSE_SPACING)
    columns = found.pulses[termination]
    data_delay = waveform.amplifier_delay(columns["time"], columns["v(xs.att)"],
                                          columns["v(xs.ampp)"] - columns["v(xs.ampn)"],
                                          lane.UI, lane.PULSE_DECK)
    target = centre + data_delay - found.strobe_edge
    return waveform.choose_dqs_code(found.table, target, lane.UI), width


def model_mode(corner):
    rng = np.random.default_rng(lane.SEED)
    found = Characterisation(corner)
    found.codes()
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        found.front_end(pool, strobe=True, idle=True)
    found.responses(rng)
    for name in front.SLICERS:
        print(f"threshold_{name}_mv = {found.thresholds[name] * 1e3:.2f}")

    idle = found.idle
    settle = max(idle["amp_settle"], idle["strobe_settle"])
    settle_cycles = int(np.ceil(SETTLE_MARGIN * settle * CORE_HZ))
    print(f"idle_amp_settle_ns = {idle['amp_settle'] * 1e9:.2f}")
    print(f"idle_strobe_settle_ns = {idle['strobe_settle'] * 1e9:.2f}")
    print(f"idle_strobe_edges_lost = {idle['strobe_edges_lost']}")
    print(f"idle_settle_cycles = {settle_cycles}")

    figures, python = logic_training(found, "mission", [
        f"+idle_settle={settle_cycles}", f"+edges_lost={idle['strobe_edges_lost']}",
        f"+bits={MODEL_BITS}"])
    codes = print_codes(found, figures, python)
    own, _ = strobe_target(found, codes["termination_ohm"], codes["vref_code"])
    print(f"model_dqs_code = {own}")
    for name in ("mission_errors", "mission_bits", "idle_errors", "idle_bits",
                 "half_speed_errors", "half_speed_bits"):
        print(f"{name} = {int(figures[name])}")

    columns = found.pulses[codes["termination_ohm"]]
    edges = peak.from_deck(columns["time"], columns["v(xs.att)"], lane.UI, MODEL_STEP,
                           lane.PULSE_DECK)
    vth = (histogram.dac_vref(codes["vref_code"], found.vdd)
           + 0.5 * (found.thresholds["even"] + found.thresholds["odd"]))
    budget = peak.timing_budget(edges, vth, noise=peak.NOISE_ATT, jitter=peak.JITTER)
    print(f"eye_width_att_ui = {budget.eye_width / lane.UI:.3f}")
    print(f"noise_mv_rms = {peak.NOISE_ATT * 1e3:.1f}")
    print(f"jitter_ps_rms = {peak.JITTER * 1e12:.1f}")
    print(f"timing_margin_ui = {budget.margin_ui:.3f}")


def lane_mode(corner):
    rng = np.random.default_rng(lane.SEED)
    found = Characterisation(corner)
    found.codes()
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        found.front_end(pool, strobe=True)
    found.responses(rng)
    for ohm in lane.TERMINATIONS:
        below, above = waveform.dac_margins(*found.att[ohm], found.vdd)
        print(f"dac_margin_low_{ohm} = {below:.1f}")
        print(f"dac_margin_high_{ohm} = {above:.1f}")

    figures, python = logic_training(found)
    codes = print_codes(found, figures, python)
    own, model_width = strobe_target(found, codes["termination_ohm"], codes["vref_code"])
    print(f"model_dqs_code = {own}")
    if codes["dqs_code"] not in found.table:
        raise SystemExit(f"dataslice.py: the logic chose DQS code {codes['dqs_code']}, "
                         "whose tap the strobe table did not simulate")

    victim, aggressor1, aggressor2, payload = lane.pattern_bits()
    body = lane.lane_body(corner, victim, aggressor1, aggressor2, found.zq, found.pu,
                          codes["termination_ohm"], codes["vref_code"], codes["dqs_code"], found.trim)
    probes = ["v(dq)", "v(xs.xdq.xfront.att)", "v(xs.sclk)", "v(rx_even)", "v(rx_odd)",
              "i(vctrl)", "i(vdramv)", "i(vdrams)"]
    tstop = lane.T_FIRST + len(victim) * lane.UI + 1e-9
    result = lane.run_deck(corner, "lane", body, tstop, lane.STEP, probes)

    times, decisions = lane.slicer_decisions(result, found.vdd)
    first = lane.T_FIRST + lane.PREAMBLE * lane.UI
    received = decisions[times > first]
    errors, bits, lag = measure.compare_bits(np.array(payload), received, max_lag=lane.MAX_LAG)
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"bit_lag = {lag}")

    vref = histogram.dac_vref(codes["vref_code"], found.vdd)
    pad_vth = (vref - histogram.ATTEN_OFFSET * found.vdd) / histogram.ATTEN_GAIN
    t = result["time"]
    height, width_ui, delay = measure.eye(t, result["v(dq)"], np.array(payload), lane.UI, first,
                                          pad_vth, 1e-12, span=6 * lane.UI)
    print(f"eye_height_mv = {height * 1e3:.1f}")
    print(f"eye_width_ui = {width_ui:.3f}")

    columns = found.pulses[codes["termination_ohm"]]
    pad_edges = peak.from_deck(columns["time"], columns["v(dq)"], lane.UI, MODEL_STEP,
                               lane.PULSE_DECK)
    model_height, model_width_ui, _ = agreement.pad_eye(pad_edges, victim, aggressor1, aggressor2,
                                                        payload, lane.PREAMBLE, pad_vth)
    error = agreement.percent_error(model_height, height)
    print(f"model_eye_height_mv = {model_height * 1e3:.1f}")
    print(f"model_eye_width_ui = {model_width_ui:.3f}")
    print(f"eye_height_error_signed_pct = {error:.2f}")
    print(f"eye_height_error_pct = {abs(error):.2f}")

    start = first + delay
    stop = start + lane.PRBS_BITS * lane.UI
    supplies = [(np.full_like(t, found.vdd), result[f"i({name})"])
                for name in ("vctrl", "vdramv", "vdrams")]
    energy = measure.energy_pj_per_bit(t, supplies, start, stop, lane.PRBS_BITS)
    print(f"energy_pj_per_bit = {energy:.2f}")
    np.savez_compressed(os.path.join(corner.folder, "lane_eye.npz"), t=t, pad=result["v(dq)"],
                        payload=np.array(payload), first=first, delay=delay,
                        vth=pad_vth, ui=lane.UI)


MODES = {"vref": vref_mode, "model": model_mode, "lane": lane_mode}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise SystemExit(f"usage: dataslice.py {'|'.join(MODES)}")
    corner = lane.Corner()
    corner.check_header()
    count = lane.check_transistors(corner.netlist, [os.path.join(ROOT, "spice", name)
                                                    for name in ("dataslice.spice", "slicer.spice", "dram_end.spice",
                                                                 "odt_cal.spice", "pu_cal.spice")])
    print(f"transistor_cells = {count}")
    MODES[sys.argv[1]](corner)


if __name__ == "__main__":
    import cputime
    cputime.report_at_exit()
    main()
