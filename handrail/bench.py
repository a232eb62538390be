import argparse
import os
import resource
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from handrail import bringup, channel, chop_latency, cost, dfe_run, eye, ladder, lane, prbs, slicers, stateye, supply, waves
from handrail.cores import worker_count
from handrail.deck import UI, Corner, cpu_seconds, cpu_total
from handrail.lane import PHASES, SLICERS, T0, ladder_code, ladder_volts
from handrail.lanemodel import DUTY_RANGE, Parameters, sign_magnitude

STEP = 0.5e-12
SPAN_UI = 24
RJ_RMS = 1e-12
BER = 1e-12
DUTY_CODES = (-4, 4)

# codes between the detector's null and the duty code of the chop run
CHOP_DISTANCE = 10

# ngspice transient is noiseless, so the slicer's own noise is an estimate
SLICER_NOISE_RMS = 0.5e-3

WORKERS_VARIABLE = "BENCH_WORKERS"
DEFAULT_WORKERS = 8


# block runs

def block_folders(folder, with_launch):
    """Run folder of each block the model reads, by the name its result goes under."""
    folders = {"driver": folder / "driver", "termination": folder / "termination", "network": folder / "channel",
               "supply": folder / "supply", "ladder": folder / "ladder"}
    if with_launch:
        folders["launch"] = folder / "launch"
    folders.update({f"clock{code}": folder / f"clock{code:+d}" for code in DUTY_CODES})
    folders.update({"chop": folder / "chop", "slicer_records": folder / "slicers"})
    return folders


def measure_blocks(corner, folder, pool, with_launch):
    """Every block run the model reads, at this corner, from the sources."""
    folders = block_folders(folder, with_launch)
    jobs = {
        "driver": pool.submit(channel.driver_block, corner, folders["driver"]),
        "termination": pool.submit(channel.termination_block, corner, folders["termination"]),
        "network": pool.submit(channel.channel_network, corner, folders["network"]),
        "supply": pool.submit(supply.supply_block, corner, folders["supply"]),
        "ladder": pool.submit(ladder.ladder_block, corner, folders["ladder"]),
    }
    if with_launch:
        jobs["launch"] = pool.submit(lane.run_launch, corner, folders["launch"])

    # the clock path at two duty codes, with the ladder at its start codes
    vddq = corner.vddq
    start_p, start_n = ladder_code(0.75 * vddq + 0.03, vddq), ladder_code(0.75 * vddq - 0.03, vddq)
    clocks = {}
    for code in DUTY_CODES:
        pins = lane.bench_pins(code, start_p, start_n, [0] * 8)
        clocks[code] = jobs[f"clock{code}"] = pool.submit(lane.run_clock, corner, folders[f"clock{code}"], pins,
                                                          0.75 * vddq)

    # the chop run waits for both clock-path runs, which lie ahead of it in the pool's queue
    jobs["chop"] = pool.submit(chop_run, corner, folders["chop"], clocks)

    records, extracted = slicers.extract(corner, folders["slicer_records"], slicers.extraction_lines(vddq), pool)
    blocks = {"slicer_records": records, "slicers": extracted}
    blocks.update({name: job.result() for name, job in jobs.items()})
    return blocks


def chop_code(clock):
    """Duty code CHOP_DISTANCE codes from the detector's null, towards the longer side of the range.

    So far from the null every decision of duty_det flips with chop.
    """
    detector = clock.detector
    if detector is None:
        raise RuntimeError("the clock-path runs carry no duty_det response to place the chop run")
    null = clock.low + (-detector.shift_ps * 1e-12 - clock.errors[clock.low]) / clock.step
    code = null + CHOP_DISTANCE if null <= 0 else null - CHOP_DISTANCE
    return int(np.clip(round(code), -DUTY_RANGE, DUTY_RANGE))


def chop_run(corner, folder, clocks):
    clock = ClockModel({code: job.result() for code, job in clocks.items()})
    return chop_latency.run(corner, folder, chop_code(clock))


class ClockModel:
    """Phase edges as a linear function of the duty code, from the two clock-path runs."""

    def __init__(self, runs):
        (self.low, low), (self.high, high) = sorted(runs.items())
        self.edges = {code: np.array([run["phases"][name] for name in PHASES]) for code, run in runs.items()}
        self.errors = {code: lane.duty_error(run["spacing"]) for code, run in runs.items()}
        self.step = (self.errors[self.high] - self.errors[self.low]) / (self.high - self.low)
        if not self.step > 0:
            raise RuntimeError(f"the duty trim does not lengthen ck8's high time: {self.step * 1e12:.3f} ps a step")
        self.detector = None
        if all("detector" in run for run in runs.values()):
            self.detector = DetectorResponse({self.errors[code]: run["detector"] for code, run in runs.items()})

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


DETECTOR_FIT_START = 1.5e-9
DETECTOR_FIT_FLOOR = 2e-3


class DetectorResponse:
    """duty_det at chop 0 from two clock-path runs, keyed by their duty errors (seconds).

    The settled input (inn less inp) is -gain x error + systematic; the averaging time constant comes from the
    input's distance to its settled value after the start, fitted as one exponential while over 2 mV, in the
    run that starts farther from its settled value, because the comparator's kicks can outweigh a small distance.
    The comparator's own offset is not observable in these runs, which decide at one chop state only.
    """

    def __init__(self, runs):
        if len(runs) != 2:
            raise RuntimeError(f"the detector response needs runs at two duty errors, got {len(runs)}")
        (low_error, low), (high_error, high) = sorted(runs.items())
        slope = (high["settled"] - low["settled"]) / (high_error - low_error)
        self.gain = -slope * 1e-12
        if not self.gain > 0:
            raise RuntimeError(f"duty_det's input does not fall as the duty error grows: {self.gain * 1e3:+.2f} mV/ps")
        self.systematic = low["settled"] - slope * low_error

        # the systematic input turns with chop as the duty error does, so the loop takes it for one
        self.shift_ps = -self.systematic / self.gain
        self.tau = self.time_constant(max((low, high), key=self.start_distance))

    @staticmethod
    def start_distance(run):
        return abs(float(np.interp(DETECTOR_FIT_START, run["time"], run["input"])) - run["settled"])

    @staticmethod
    def time_constant(run):
        t, distance = np.asarray(run["time"]), np.asarray(run["input"]) - run["settled"]
        inside = t > DETECTOR_FIT_START
        last = np.nonzero(inside & (np.abs(distance) < DETECTOR_FIT_FLOOR))[0]
        if last.size:
            inside &= t < t[last[0]]

        # the comparator kicks the input across its settled value for a step or two at each word clock edge,
        # so those samples are left out, but no more than a fifth of the window
        kept = inside & (np.sign(distance) == np.sign(distance[inside][0] if inside.any() else 0))
        if inside.sum() < 5 or kept.sum() < 0.8 * inside.sum():
            raise RuntimeError(f"duty_det's input does not relax towards its settled {run['settled'] * 1e3:+.1f} mV "
                               f"after {DETECTOR_FIT_START * 1e9:.1f} ns")
        slope = np.polyfit(t[kept], np.log(np.abs(distance[kept])), 1)[0]
        if not slope < 0:
            raise RuntimeError("duty_det's input does not relax towards its settled value")
        return -1 / slope


# the model at this corner

BLOCKS = ("driver", "termination", "network", "supply", "ladder", "slicers", "slicer_records", "chop") + tuple(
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

    def detector(self):
        if self.clock.detector is None:
            raise RuntimeError("the clock-path runs carry no duty_det response")
        return self.clock.detector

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

    def cursor_instants(self):
        """Instants of the victim's cursors from the main one to the end of the pulse, so the bit-level lane sees
        the same tail as the eye."""
        reach = ((len(self.victim) - 1) * STEP - self.phase) / UI
        return self.phase + UI * np.arange(int(np.floor(reach + 1e-9)) + 1)

    def parameters(self):
        """The bit-level lane model at this corner, for the logic's bring-up."""
        vddq = self.corner.vddq
        instants = self.cursor_instants()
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
            # duty_det's comparator offset is not measured here, and ngspice is noiseless, so its noise is an estimate
            detector_gain=self.detector().gain, detector_offset=0.0, detector_noise_rms=SLICER_NOISE_RMS,
            detector_tau=self.detector().tau, detector_shift_ps=self.detector().shift_ps,
            detector_delay_cycles=self.blocks["chop"]["pin_cycles"], pipeline_words=2, ui=UI)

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
        """Inner eye of the lane's own stimulus in the model: same bits, neighbours and codes, no noise or jitter.

        Returns the height as the lane measures it, and its width as the span of sampling offset over which
        every sample stays on its side of its threshold.
        """
        centre = self.eye_centre(sent)
        instants = centre + UI * samples["index"] + samples["offset"]
        lag = lane.neighbour_lag(launch)
        streams = [np.concatenate([np.full(max(0, -lag), stream[0]), stream[max(0, lag):]])
                   for stream in lane.neighbour_streams(len(sent) // 16)[:2]]

        def line(times):
            values = self.mid + stateye.superpose(UI, STEP, self.victim, 2.0 * sent - 1.0, times)
            for stream, response in zip(streams, self.aggressors):
                values += stateye.superpose(UI, STEP, response, 2.0 * stream - 1.0, times)
            return values

        found = eye.inner_eye(line(instants), samples["bits"], samples["previous"], samples["vrefp"],
                              samples["vrefn"])
        swept = (instants[:, None] + lane.WIDTH_OFFSETS[None, :]).ravel()
        sweep = line(swept).reshape(instants.size, lane.WIDTH_OFFSETS.size)
        found["inner_width"] = eye.inner_width(sweep, lane.WIDTH_OFFSETS, samples["bits"], samples["previous"],
                                               samples["vrefp"], samples["vrefn"])
        return found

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
    detector = model.detector()
    print(f"duty_det at chop 0: {detector.gain * 1e3:.2f} mV/ps, averages settle with {detector.tau * 1e9:.2f} ns, "
          f"systematic input {detector.systematic * 1e3:+.2f} mV, read as {detector.shift_ps:+.2f} ps of duty error "
          f"in the model; its comparator offset is not measured here and the model takes it as zero")
    print_chop(model.blocks["chop"])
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


def print_chop(chop):
    period = chop["period"]
    print(f"chop run at duty {chop['duty']:+d}, duty_det on a {period * 1e12:.0f} ps word clock:")
    for change in chop["changes"]:
        print(f"  chop {'rise' if change['rising'] else 'fall'} at {change['change'] * 1e9:.3f} ns, "
              f"{change['lead'] * 1e12:.1f} ps before the rise that decides, up shows it "
              f"{change['delay'] * 1e12:.1f} ps after that rise: {change['latency'] * 1e12:.1f} ps")
    print(f"chop to up at clk's worst phase, the longest change and a word: {chop['worst'] * 1e12:.1f} ps; with "
          f"{chop_latency.CHOP_LAUNCH * 1e12:.0f} ps for chop's launch and {chop_latency.CAPTURE_SETUP * 1e12:.0f} ps "
          f"for the synchronizer's setup (estimates), its first register takes up on clk edge {chop['capture_edge']} "
          f"with {chop['slack'] * 1e12:.0f} ps to spare")
    lag = chop["pin_cycles"]
    print(f"duty_cal's sampled up shows the new chop state from clk edge {chop['cycles']}, after "
          f"{chop_latency.SYNCHRONIZER_STAGES} synchronizer registers; the model delays its up by {lag} clk "
          f"cycle{'' if lag == 1 else 's'}")
    print(f"detector_latency_cycles = {chop['cycles']}")


def print_pulse(model, eye_cpu_s):
    pulses = model.pulses
    summed = pulses.cursors(pulses.victim).sum()
    print(f"pulse grid: {pulses.span_ui} UI past the main cursor, {len(model.cursor_instants())} victim cursors in "
          f"the lane model; the victim's cursors add up to {summed:.4f} against its DC gain {model.dc_gain:.4f}, "
          f"{(model.dc_gain - summed) / pulses.victim[pulses.cursor]:.4f} of the main cursor short")
    print(f"statistical eye at the trained codes: {eye_cpu_s:.1f} CPU s")


def print_cost(folder, with_launch, python_cpu):
    """ngspice CPU time of each block run and of all, and the Python and bring-up time beside it."""
    names = {"network": "channel, four port runs", "slicer_records": "slicer extraction"}
    names.update({f"clock{code}": f"clock path at duty {code:+d}" for code in DUTY_CODES})
    spent = {name: cpu_total(path) for name, path in block_folders(folder, with_launch).items()}
    print("ngspice CPU time of the block runs: " +
          ", ".join(f"{names.get(name, name)} {seconds:.1f} s" for name, seconds in spent.items()))
    print(f"Python CPU time of this command: {python_cpu['command']:.1f} s, of it the model's channel fit and "
          f"pulses {python_cpu['model']:.1f} s and the statistical eye {python_cpu['eye']:.1f} s; the bring-up "
          f"(Icarus and cocotb, a process of its own) {python_cpu['bringup']:.1f} s")
    print(f"ngspice_cpu_s = {sum(spent.values()):.0f}")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def save_plots_data(folder, model, found):
    np.savez(folder / "eye.npz", phases=found.phases, offsets=found.offsets, log_ber=found.log_ber,
             bathtub_time=found.bathtub_time, bathtub_volts=found.bathtub_volts, best_phase=found.best_phase,
             best_offset=found.best_offset, height=found.height, width_ui=found.width_ui,
             frequency=model.transfers.frequency, measured=model.transfers.paths["victim"],
             fitted=model.fit.paths["victim"].response(model.transfers.frequency))


def measure_segments(corner, folder, runs, starts, launch):
    """Each of the lane's time segments measured on its own, in order as their runs end."""
    segments, draws = [], None
    for k, (run, first) in enumerate(zip(runs, starts)):
        sent_words, data, draws = run.result()
        result = lane.measure_lane(corner, sent_words, data, launch, first)
        result.update(first_word=first, cpu_s=cpu_seconds(folder / f"lane{k + 1}"), transistors=len(draws))
        segments.append(result)
    return segments, draws


def lane_bench(corner, folder, model, blocks, trained, modelled, workers, started):
    pins = dict(trained["pins"])
    launch = blocks["launch"]
    duty = sign_magnitude(pins["duty"], 5)
    edges = model.clock.phases(duty)
    wck_rise = T0 + ((launch["centre"] - T0 - float(np.mean(edges))) % UI)

    # segments first, so two workers run them side by side
    starts = lane.segment_starts()
    lines = [ladder_volts(pins["code_p"] if side == "p" else pins["code_n"], corner.vddq) for _, side in SLICERS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(lane.run_lane, corner, folder / f"lane{k + 1}", pins, wck_rise, launch, first)
                for k, first in enumerate(starts)]
        residual_run = pool.submit(slicers.residuals, corner, folder / "residuals", lines, pins["trim"])
        in_band_run = pool.submit(dfe_run.run, corner, folder / "dfe_in_band")
        segments, draws = measure_segments(corner, folder, runs, starts, launch)
        measured = residual_run.result()
        in_band = in_band_run.result()
    result = lane.join_segments(segments)

    sent = prbs.unpack_words(lane.tx_words(segments[-1]["first_word"] + lane.SEGMENT_WORDS), 16)
    deterministic = model.deterministic_eye(launch, result["eye_samples"], sent)
    model_mv = deterministic["height"] * 1e3
    width, model_width = result["inner_width"], deterministic["inner_width"]
    error_pct = 100 * abs(model_mv - result["inner_eye_mv"]) / result["inner_eye_mv"]

    print(f"lane at {corner.name}: {len(draws)} transistors, each with its own threshold draw (seed lane-{corner.seed})")
    blocks_count = Counter(".".join(name.split(".")[1:-1][:2]) for name in draws)
    for block, count in sorted(blocks_count.items()):
        print(f"  {block:16s} {count:5d} transistors")
    for (p, b), volts in sorted(launch["levels"].items()):
        print(f"launch run, level L{p}{b} (bit {b} after {p}) {volts * 1e3:.1f} mV")
    print(f"far-pad bits of the launch run against the sent stream: {launch['launch_errors']} errors")
    print(f"applied pins, raw from the logic: trim " + " ".join(f"{value:06b}" for value in pins["trim"]) +
          f", duty {pins['duty']:05b}, code_p {pins['code_p']:07b}, code_n {pins['code_n']:07b}, "
          f"force {pins['force']:02b}, cal {pins['cal']}, odt_en {pins['odt_en']}")
    print(f"wck_delay_ps = {(wck_rise - T0) * 1e12:.2f}")
    for k, segment in enumerate(segments):
        print(f"segment {k + 1}: words {segment['first_word']} to {segment['first_word'] + lane.SEGMENT_WORDS - 1} "
              f"of the sequence, {segment['simulated_ui']:.1f} UI simulated, {segment['transistors']} transistors, "
              f"{segment['prbs_bits']} bits compared after {lane.SETTLE / UI:.0f} UI of settling, "
              f"{segment['prbs_errors']} errors, latency {segment['latency_bits']} bits "
              f"({segment['latency_ps']:.1f} ps), "
              f"rotation {segment['rotation']}, inner eye {segment['inner_eye_mv']:.1f} mV, phase spacing "
              + " ".join(f"{value * 1e12:.2f}" for value in segment["spacing"]) +
              f" ps, {segment['cpu_s']:.0f} CPU s, {segment['cpu_s'] / segment['simulated_ui']:.2f} CPU s a bit, "
              f"{segment['time_points'] / segment['simulated_ui']:.1f} time points a UI")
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
    derivation = lane.l11_derivation(result["eye_samples"], corner.vddq)
    print("level medians of dq_far at the sampling instants, both segments: " +
          ", ".join(f"L{p}{b} {derivation['levels'][p, b] * 1e3:.1f} mV" for p, b in lane.LEVELS) +
          f"; L11 derived as L01 + L10 - L00 {derivation['derived_l11'] * 1e3:.1f} mV")
    print(f"l11_derivation_codes = {derivation['codes']:+.2f}")
    print(f"latency_ps = {segments[0]['latency_ps']:.1f}")
    print(f"latency_bits = {segments[0]['latency_bits']}")
    print(f"rotation = {segments[0]['rotation']}")
    print(f"inner_eye_mv = {result['inner_eye_mv']:.1f}")
    print(f"model_inner_eye_mv = {model_mv:.1f}")
    print(f"model_error_pct = {error_pct:.2f}")
    for name, found in (("transistors", width), ("model, one average driver edge", model_width)):
        print(f"inner eye width at the selected thresholds, {name}: {found['early'] * 1e12:+.2f} to "
              f"{found['late'] * 1e12:+.2f} ps about the sampling instants, {found['width'] * 1e12:.2f} ps")
    print(f"inner_eye_width_ui = {width['width'] / UI:.4f}")
    print(f"model_inner_eye_width_ui = {model_width['width'] / UI:.4f}")
    print(f"energy over {result['energy_bits']} UI, one PRBS7 period after settling in each segment:")
    for branch, joules in result["energy_table"].items():
        print(f"power {branch} {joules / (result['energy_bits'] * UI) * 1e3:.3f} mW")
    print(f"energy_pj_bit = {result['energy_pj_bit']:.4f}")
    print(f"in-band DFE run of the lane's rx_dfe and rx_des4to16: {in_band['words']} words, "
          f"{in_band['band_samples']} in-band samples, {in_band['word_errors']} word errors "
          f"({in_band['bit_errors']} bits), latency {in_band['latency_bits']} bits, rotation {in_band['rotation']}")
    print(f"lane bit errors {result['prbs_errors']}, in-band word errors {in_band['word_errors']}")
    print(f"prbs_bits = {result['prbs_bits']}")
    print(f"prbs_errors = {result['prbs_errors'] + in_band['word_errors']}")
    cpu = sum(segment["cpu_s"] for segment in segments)
    print(f"lane decks: {result['simulated_ui']:.1f} UI simulated in {len(segments)} segments, {cpu:.0f} CPU s, "
          f"{result['time_points']} time points ({result['time_points'] / result['simulated_ui']:.1f} a UI)")
    print(f"transistors = {len(draws)}")
    print(f"simulated_ui = {result['simulated_ui']:.1f}")
    print(f"cpu_s_per_bit = {cpu / result['simulated_ui']:.3f}")
    print(f"wall_time_min = {(time.monotonic() - started) / 60:.1f}")


# simulations handed to the pool at once; handrail.cores starts each when a core is free, so this is no core count
WORKERS_VARIABLE = "BENCH_WORKERS"
DEFAULT_WORKERS = 16


def parse_options(arguments, environ=os.environ):
    parser = argparse.ArgumentParser(description="model bench and lane bench of the slice")
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--workers", type=worker_count, default=environ.get(WORKERS_VARIABLE, str(DEFAULT_WORKERS)),
                        help=f"simulations queued at once (default ${WORKERS_VARIABLE} or {DEFAULT_WORKERS})")
    return parser.parse_args(arguments)


def main():
    options = parse_options(sys.argv[1:])
    cost.track()
    started = time.monotonic()
    corner = Corner()
    folder = corner.folder
    print(f"mismatch draws of this bench: seed {corner.seed}")

    with_launch = options.bench == "lane"
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        blocks = measure_blocks(corner, folder, pool, with_launch)
    python_cpu = {"model": time.process_time()}
    model = CornerModel(corner, blocks)
    python_cpu["model"] = time.process_time() - python_cpu["model"]
    python_cpu["bringup"] = children_cpu()
    trained = bringup.run(model.parameters(), folder / "bringup", width=16)
    python_cpu["bringup"] = children_cpu() - python_cpu["bringup"]
    eye_started = time.process_time()
    found, residuals = model.trained_eye(trained["pins"])
    eye_cpu_s = python_cpu["eye"] = time.process_time() - eye_started
    save_plots_data(folder, model, found)
    print_model(model, trained, found, residuals)
    print_pulse(model, eye_cpu_s)
    python_cpu["command"] = time.process_time()
    print_cost(folder, with_launch, python_cpu)

    if options.bench == "lane":
        if not trained["trained"]:
            raise RuntimeError("the logic did not train on this corner's model, so the lane has no codes to apply")
        lane_bench(corner, folder, model, blocks, trained, residuals, options.workers, started)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
