import argparse
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from handrail import bringup, channel, eye, ladder, lane, prbs, slicers, stateye, supply, waves
from handrail.deck import UI, Corner
from handrail.lane import PHASES, SLICERS, T0, ladder_code, ladder_volts
from handrail.lanemodel import Parameters, sign_magnitude

STEP = 0.5e-12
SPAN_UI = 24
RJ_RMS = 1e-12
BER = 1e-12
DUTY_CODES = (-4, 4)
CURSORS = 17

# ngspice transient is noiseless, so the slicer's own noise is an estimate
SLICER_NOISE_RMS = 0.5e-3


# block runs

def measure_blocks(corner, folder, pool, with_launch):
    """Every block run the model reads, at this corner, from the sources."""
    jobs = {
        "driver": pool.submit(channel.driver_block, corner, folder / "driver"),
        "termination": pool.submit(channel.termination_block, corner, folder / "termination"),
        "network": pool.submit(channel.channel_network, corner, folder / "channel"),
        "supply": pool.submit(supply.supply_block, corner, folder / "supply"),
        "ladder": pool.submit(ladder.ladder_block, corner, folder / "ladder"),
    }
    if with_launch:
        jobs["launch"] = pool.submit(lane.run_launch, corner, folder / "launch")

    # the clock path at two duty codes, with the ladder at its start codes
    vddq = corner.vddq
    start_p, start_n = ladder_code(0.75 * vddq + 0.03, vddq), ladder_code(0.75 * vddq - 0.03, vddq)
    for code in DUTY_CODES:
        pins = lane.bench_pins(code, start_p, start_n, [0] * 8)
        jobs[f"clock{code}"] = pool.submit(lane.run_clock, corner, folder / f"clock{code:+d}", pins, 0.75 * vddq)

    records, extracted = slicers.extract(corner, folder / "slicers", slicers.extraction_lines(vddq), pool)
    blocks = {"slicer_records": records, "slicers": extracted}
    blocks.update({name: job.result() for name, job in jobs.items()})
    return blocks


class ClockModel:
    """Phase edges as a linear function of the duty code, from the two clock-path runs."""

    def __init__(self, runs):
        (self.low, low), (self.high, high) = sorted(runs.items())
        self.edges = {code: np.array([run["phases"][name] for name in PHASES]) for code, run in runs.items()}
        self.errors = {code: lane.duty_error(run["spacing"]) for code, run in runs.items()}
        self.step = (self.errors[self.high] - self.errors[self.low]) / (self.high - self.low)
        if not self.step > 0:
            raise RuntimeError(f"the duty trim does not lengthen ck8's high time: {self.step * 1e12:.3f} ps a step")

    def error(self, code):
        return self.errors[self.low] + self.step * (code - self.low)

    def phases(self, code):
        """Each phase's edge mod UI at a duty code, unwrapped around phase 0's."""
        fraction = (code - self.low) / (self.high - self.low)
        low, high = self.edges[self.low], self.edges[self.high]
        high = low + (high - low + UI / 2) % UI - UI / 2
        edges = low + fraction * (high - low)
        return edges[0] + (edges - edges[0] + UI / 2) % UI - UI / 2

    def offsets(self, code):
        edges = self.phases(code)
        return edges - edges.mean()


# the model at this corner

BLOCKS = ("driver", "termination", "network", "supply", "ladder", "slicers", "slicer_records") + tuple(
    f"clock{code}" for code in DUTY_CODES)


class CornerModel:
    def __init__(self, corner, blocks):
        missing = [name for name in BLOCKS if blocks.get(name) is None]
        if missing:
            raise RuntimeError(f"the model misses the block runs {', '.join(missing)}")
        self.corner = corner
        self.blocks = blocks
        vddq = corner.vddq
        driver, termination = blocks["driver"], blocks["termination"]
        # the pull-down's chord from its own low level, because a bit swings the whole way
        self.driver_ohm = 0.5 * (driver["pull_up_ohm"] + driver["pull_down_chord_ohm"])
        self.term_ohm = 0.5 * (termination["low_chord_ohm"] + termination["high_ohm"])
        self.edge = 0.5 * (driver["rise"] + driver["fall"]) / 0.6

        # channel fit and pulses
        network = channel.read_network(blocks["network"])
        self.transfers = channel.loaded_transfers(network, self.driver_ohm, self.term_ohm)
        self.fit = channel.fit(self.transfers)
        self.pulses = channel.pulse_responses(self.fit, UI, STEP, self.edge, SPAN_UI)
        self.dc_gain = self.pulses.dc_gain["victim"]

        # a bit moves the thevenin source between vss and vddq
        self.mid = vddq * (1 - self.dc_gain / 2)
        self.victim = 0.5 * vddq * self.pulses.victim
        self.aggressors = [0.5 * vddq * pulse for pulse in self.pulses.aggressors]

        self.supply_noise = supply.victim_noise(blocks["supply"], self.pulses.victim, STEP, UI)
        self.clock = ClockModel({code: blocks[f"clock{code}"] for code in DUTY_CODES})
        self.slicers = blocks["slicers"]

        # sampling instant of the noiseless eye with h1 met exactly
        self.phase = self.nominal_phase()

    def noise_terms(self):
        return [stateye.Sampled("supply, die ground through the channel", self.supply_noise),
                stateye.Gaussian("slicer input noise (estimate)", SLICER_NOISE_RMS)]

    def cursor(self, response, instant):
        return float(np.interp(instant, STEP * np.arange(len(response)), response))

    def nominal_phase(self):
        peak = STEP * np.argmax(self.victim)
        h1 = self.cursor(self.victim, peak + UI)
        quiet = [stateye.Lane(phase=0.0, residual_p=0.0, residual_n=0.0)] * 4
        found = stateye.statistical_eye(ui=UI, step=STEP, victim=self.victim, aggressors=self.aggressors, centre=0.0,
                                        dfe_h1=h1, lanes=quiet, noise=[], rj_rms=0.0, ber=BER)
        return found.best_phase

    def parameters(self):
        """The bit-level lane model at this corner, for the logic's bring-up."""
        vddq = self.corner.vddq
        instants = self.phase + UI * np.arange(CURSORS)
        cursors = [self.cursor(self.victim, instant) for instant in instants]
        slopes = [(self.cursor(self.victim, instant + STEP) - self.cursor(self.victim, instant - STEP)) / (2 * STEP)
                  * 1e-12 for instant in instants]
        crosstalk = []
        for response in self.aggressors:
            first = self.phase - UI * int(self.phase // UI)
            values = [self.cursor(response, first + k * UI) for k in range(int(len(response) * STEP / UI))]
            crosstalk.append(tuple(values))
        return Parameters(
            vddq=vddq, mid=self.mid, cursors=tuple(cursors), cursor_slopes=tuple(slopes), crosstalk=tuple(crosstalk),
            noise_rms=float(np.std(self.supply_noise)), slicer_noise_rms=SLICER_NOISE_RMS, slicers=self.slicers,
            ladder_tau=self.blocks["ladder"]["tau"], duty_error_ps=self.clock.error(0) * 1e12, duty_step_ps=self.clock.step * 1e12,
            # until duty_det exists, up is the sign of the duty error
            detector_gain=1.0, detector_offset=0.0, detector_noise_rms=0.0, detector_tau=1e-12,
            pipeline_words=2, ui=UI)

    def trained_eye(self, pins):
        """Statistical eye at the codes the logic ended with."""
        vddq = self.corner.vddq
        vrefp, vrefn = ladder_volts(pins["code_p"], vddq), ladder_volts(pins["code_n"], vddq)
        trims = [sign_magnitude(value, 6) for value in pins["trim"]]
        offsets = self.clock.offsets(sign_magnitude(pins["duty"], 5))
        residuals = self.residuals(trims, vrefp, vrefn)
        lanes = [stateye.Lane(phase=float(offsets[k]), residual_p=residuals[2 * k], residual_n=residuals[2 * k + 1])
                 for k in range(4)]
        return stateye.statistical_eye(ui=UI, step=STEP, victim=self.victim, aggressors=self.aggressors,
                                       centre=self.mid - 0.5 * (vrefp + vrefn), dfe_h1=0.5 * (vrefp - vrefn),
                                       lanes=lanes, noise=self.noise_terms(), rj_rms=RJ_RMS, ber=BER), residuals

    def residuals(self, trims, vrefp, vrefn):
        return [self.slicers[s].net_offset(trims[s], vrefp if side == "p" else vrefn)
                for s, (_, side) in enumerate(SLICERS)]

    def deterministic_eye(self, launch, samples, sent):
        """Inner eye of the lane's own stimulus in the model: same bits, neighbours and codes, no noise or jitter."""
        centre = self.eye_centre(sent)
        instants = centre + UI * samples["index"] + samples["offset"]
        symbols = 2.0 * sent - 1.0
        values = self.mid + stateye.superpose(UI, STEP, self.victim, symbols, instants)
        lag = lane.neighbour_lag(launch)
        for stream, response in zip(lane.neighbour_streams(len(sent) // 16)[:2], self.aggressors):
            shifted = np.concatenate([np.full(max(0, -lag), stream[0]), stream[max(0, lag):]])
            values += stateye.superpose(UI, STEP, response, 2.0 * shifted - 1.0, instants)
        return eye.inner_eye(values, samples["bits"], samples["previous"], samples["vrefp"], samples["vrefn"])

    def eye_centre(self, sent):
        """Far-pad eye centre of victim bit 0 in the model, found as the lane finds it on transistors."""
        times = np.arange(20 * UI, (len(sent) - 4) * UI, STEP)
        wave = self.mid + stateye.superpose(UI, STEP, self.victim, 2.0 * sent - 1.0, times)
        middle = 0.5 * (wave.max() + wave.min())
        crossing = waves.circular_mean(waves.crossings(times, wave, middle, "both"), UI)
        peak = STEP * np.argmax(self.victim)
        centre = crossing + UI / 2
        return centre + UI * round((peak - centre) / UI)


# reports

def print_model(model, trained, found, residuals):
    corner = model.corner
    driver, termination, supply_run = model.blocks["driver"], model.blocks["termination"], model.blocks["supply"]
    print(f"model at {corner.name}, every block run above made in this command")
    print(f"driver: pull-up {driver['pull_up_ohm']:.1f} ohm, pull-down {driver['pull_down_ohm']:.1f} ohm, "
          f"edges {driver['rise'] * 1e12:.1f}/{driver['fall'] * 1e12:.1f} ps (20-80 %)")
    print(f"termination: {termination['low_ohm']:.1f} ohm at the low level, {termination['high_ohm']:.1f} ohm at the high")
    print(f"channel fit: worst error {model.fit.worst_error:.1e} V/V over the band, victim delay taken out "
          f"{model.fit.paths['victim'].delay * 1e12:.1f} ps")
    params = model.parameters()
    print(f"pulse at {model.phase * 1e12:.1f} ps: main cursor {params.cursors[0] * 1e3:.1f} mV, "
          f"h1 {params.cursors[1] * 1e3:.1f} mV, mid {model.mid * 1e3:.1f} mV, DC gain {model.dc_gain:.3f}")
    print(f"die ground against the board after settling: {supply_run['ground_range'][0] * 1e3:+.0f} to "
          f"{supply_run['ground_range'][1] * 1e3:+.0f} mV, die VDDQ less VSS {supply_run['rails_range'][0] * 1e3:.0f} "
          f"to {supply_run['rails_range'][1] * 1e3:.0f} mV")
    for code in DUTY_CODES:
        spacing = model.blocks[f"clock{code}"]["spacing"]
        print(f"clock path at duty {code:+d}: phase spacing " + " ".join(f"{value * 1e12:.2f}" for value in spacing)
              + f" ps, duty error {lane.duty_error(spacing) * 1e12:+.2f} ps")
    print(f"duty model: {model.clock.error(0) * 1e12:+.2f} ps at code 0, {model.clock.step * 1e12:.3f} ps a step")
    settling = model.blocks["ladder"]
    print(f"ladder: VREFP settles with {settling['rise_tau'] * 1e9:.2f} ns up and {settling['fall_tau'] * 1e9:.2f} ns "
          f"down after a {ladder.STEP_CODES}-code step; the model paces on the larger")
    lines = sorted({record["line"] for record in model.blocks["slicer_records"]})
    print("slicer extraction in cal mode, toggle code (raw offset mV) at line " +
          " ".join(f"{line * 1e3:.0f}" for line in lines) + " mV")
    for s, (k, side) in enumerate(SLICERS):
        own = sorted((record for record in model.blocks["slicer_records"] if record["slicer"] == s),
                     key=lambda record: record["line"])
        print(f"  slicer {k}{side}: " + " ".join(f"{record['toggle']:+d} ({record['raw'] * 1e3:+.1f})" for record in own))

    pins = trained["pins"]
    state = "trained" if trained["trained"] else f"failed in step {trained['step']}, cause {trained['cause']}"
    print(f"bring-up of dq_logic (WIDTH 16, Icarus) on this model: {state} after {trained['training_ui']} UI")
    print(f"pins at the end: trim " + " ".join(f"{value:06b}" for value in pins["trim"]) +
          f", duty {pins['duty']:05b}, code_p {pins['code_p']}, code_n {pins['code_n']}")
    for s, (k, side) in enumerate(SLICERS):
        print(f"slicer {k}{side}: model residual {residuals[s] * 1e3:+.2f} mV at trim {pins['trim'][s]:06b}")

    print("assumed in the eye, each an estimate:")
    print(f"  random jitter {RJ_RMS * 1e12:.2f} ps rms, Gaussian")
    for term in model.noise_terms():
        print(f"  {term.name}: {term.rms * 1e3:.2f} mV rms")
    print(f"  phase offsets " + " ".join(f"{lane_.phase * 1e12:+.2f}" for lane_ in found.lanes) + " ps")
    print(f"estimated inner eye at {BER:.0e}: height {found.height * 1e3:.1f} mV at the best phase, "
          f"width {found.width_ui:.3f} UI at the best threshold")
    print(f"eye_height_mv = {found.height * 1e3:.2f}")
    print(f"eye_width_ui = {found.width_ui:.4f}")
    print(f"training_ui = {trained['training_ui']}")


def save_plots_data(folder, model, found):
    np.savez(folder / "eye.npz", phases=found.phases, offsets=found.offsets, log_ber=found.log_ber,
             bathtub_time=found.bathtub_time, bathtub_volts=found.bathtub_volts, best_phase=found.best_phase,
             best_offset=found.best_offset, height=found.height, width_ui=found.width_ui,
             frequency=model.transfers.frequency, measured=model.transfers.paths["victim"],
             fitted=model.fit.paths["victim"].response(model.transfers.frequency))


def lane_bench(corner, folder, model, blocks, trained, modelled, words):
    pins = dict(trained["pins"])
    launch = blocks["launch"]
    duty = sign_magnitude(pins["duty"], 5)
    edges = model.clock.phases(duty)
    wck_rise = T0 + ((launch["centre"] - T0 - float(np.mean(edges))) % UI)

    with ThreadPoolExecutor(max_workers=2) as pool:
        run = pool.submit(lane.run_lane, corner, folder / "lane", pins, wck_rise, launch, words)
        lines = [ladder_volts(pins["code_p"] if side == "p" else pins["code_n"], corner.vddq) for _, side in SLICERS]
        measured = slicers.residuals(corner, folder / "residuals", lines, pins["trim"])
        sent_words, data, draws = run.result()
    result = lane.measure_lane(corner, sent_words, data, launch)

    sent = prbs.unpack_words(sent_words, 16)
    deterministic = model.deterministic_eye(launch, result["eye_samples"], sent)
    model_mv = deterministic["height"] * 1e3
    error_pct = 100 * abs(model_mv - result["inner_eye_mv"]) / result["inner_eye_mv"]

    print(f"lane at {corner.name}: {len(draws)} transistors, each with its own threshold draw (seed lane-{corner.seed})")
    blocks_count = Counter(".".join(name.split(".")[1:-1][:2]) for name in draws)
    for block, count in sorted(blocks_count.items()):
        print(f"  {block:16s} {count:5d} transistors")
    for (p, b), volts in sorted(launch["levels"].items()):
        print(f"level L{b}{p} (bit {b} after {p}) {volts * 1e3:.1f} mV")
    print(f"far-pad bits of the launch run against the sent stream: {launch['launch_errors']} errors")
    print(f"applied pins, raw from the logic: trim " + " ".join(f"{value:06b}" for value in pins["trim"]) +
          f", duty {pins['duty']:05b}, code_p {pins['code_p']:07b}, code_n {pins['code_n']:07b}, "
          f"force {pins['force']:02b}, cal {pins['cal']}, odt_en {pins['odt_en']}")
    print(f"wck_delay_ps = {(wck_rise - T0) * 1e12:.2f}")
    for k, spacing in enumerate(result["spacing"]):
        print(f"phase_spacing_{PHASES[k]}_ps = {spacing * 1e12:.2f}")
    print(f"quadrature_error_ps = {max(abs(value - UI) for value in result['spacing']) * 1e12:.2f}")
    worst = 0.0
    for s, (k, side) in enumerate(SLICERS):
        residual = measured[s] * 1e3
        worst = max(worst, abs(residual))
        print(f"slicer {k}{side}: trim pins {pins['trim'][s]:06b}, residual {residual:+.2f} mV on transistors, "
              f"{modelled[s] * 1e3:+.2f} mV in the model")
    print(f"worst_residual_mv = {worst:.2f}")
    print(f"latency_ps = {result['latency_ps']:.1f}")
    print(f"latency_bits = {result['latency_bits']}")
    print(f"rotation = {result['rotation']}")
    print(f"inner_eye_mv = {result['inner_eye_mv']:.1f}")
    print(f"model_inner_eye_mv = {model_mv:.1f}")
    print(f"model_error_pct = {error_pct:.2f}")
    for branch, joules in result["energy_table"].items():
        print(f"power {branch} {joules / (254 * UI) * 1e3:.3f} mW")
    print(f"energy_pj_bit = {result['energy_pj_bit']:.4f}")
    print(f"prbs_bits = {result['prbs_bits']}")
    print(f"prbs_errors = {result['prbs_errors']}")


def main():
    parser = argparse.ArgumentParser(description="model bench and lane bench of the slice")
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--words", type=int, default=lane.LANE_WORDS, help="16-bit words sent in the lane run")
    options = parser.parse_args()
    corner = Corner()
    folder = corner.folder

    with ThreadPoolExecutor(max_workers=8) as pool:
        blocks = measure_blocks(corner, folder, pool, with_launch=options.bench == "lane")
    model = CornerModel(corner, blocks)
    trained = bringup.run(model.parameters(), folder / "bringup", width=16)
    found, residuals = model.trained_eye(trained["pins"])
    save_plots_data(folder, model, found)
    print_model(model, trained, found, residuals)

    if options.bench == "lane":
        if not trained["trained"]:
            raise RuntimeError("the logic did not train on this corner's model, so the lane has no codes to apply")
        lane_bench(corner, folder, model, blocks, trained, residuals, options.words)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
