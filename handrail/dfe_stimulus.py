import argparse
import sys
from pathlib import Path

import numpy as np

from handrail.deck import UI, WORD

# slicer pair decisions (p, n) for a sample above VREFP, below VREFN and between them
HIGH, LOW, BAND = 0, 1, 2
PAIRS = {HIGH: (1, 1), LOW: (0, 0), BAND: (0, 1)}

# force modes: the previous bit picks the slicer, or force selects the n or the p slicer
NORMAL, FORCE_N, FORCE_P = 0, 1, 2

SEED = 7
NORMAL_BITS = 112
FORCED_BITS = 48
SETTLE_BITS = 6
T0 = 200e-12
DECIDED = 65e-12
DECISION_EDGE = 15e-12
FORCE_EDGE = 15e-12
TAIL = 2.7e-9
BENCH = Path(__file__).resolve().parent.parent / "benches" / "rx_dfe_tb.sp"

TEMPLATE = """rx_dfe and rx_des4to16, in-band runs and forced decisions, every word checked
* written by python3 -m handrail.dfe_stimulus; edit the generator, not this deck

Vdfe vdd_dfe 0 {vdd}
Vdes vdd_des 0 {vdd}
Vlevel level 0 {vdd}

* bench phases, 4 GHz, rising 50 % points at 200 ps + k*62.5 ps
Vck0 ck0_source 0 PULSE({vdd} 0 70p 10p 10p 115p 250p)
Rck0 ck0_source ck0 {40*res_scale}
Vck90 ck90_source 0 PULSE(0 {vdd} 7.5p 10p 10p 115p 250p)
Rck90 ck90_source ck90 {40*res_scale}
Vck180 ck180_source 0 PULSE(0 {vdd} 70p 10p 10p 115p 250p)
Rck180 ck180_source ck180 {40*res_scale}
Vck270 ck270_source 0 PULSE({vdd} 0 7.5p 10p 10p 115p 250p)
Rck270 ck270_source ck270 {40*res_scale}

* slicer pair decisions, as from the sr latches, 65 ps after each sampling edge
* force code: normal, then 10 (n slicer), then 11 (p slicer)
@SOURCES@

Xdfe sp0 sp0b sp1 sp1b sp2 sp2b sp3 sp3b sn0 sn0b sn1 sn1b sn2 sn2b sn3 sn3b force0 force1 ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd_dfe 0 rx_dfe
Xdes d0 d1 d2 d3 ck0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk vdd_des 0 rx_des4to16

* logic inputs
Cw0 w0 0 {2f*cap_scale}
Cw1 w1 0 {2f*cap_scale}
Cw2 w2 0 {2f*cap_scale}
Cw3 w3 0 {2f*cap_scale}
Cw4 w4 0 {2f*cap_scale}
Cw5 w5 0 {2f*cap_scale}
Cw6 w6 0 {2f*cap_scale}
Cw7 w7 0 {2f*cap_scale}
Cw8 w8 0 {2f*cap_scale}
Cw9 w9 0 {2f*cap_scale}
Cw10 w10 0 {2f*cap_scale}
Cw11 w11 0 {2f*cap_scale}
Cw12 w12 0 {2f*cap_scale}
Cw13 w13 0 {2f*cap_scale}
Cw14 w14 0 {2f*cap_scale}
Cw15 w15 0 {2f*cap_scale}
Cword rx_word_clk 0 {2f*cap_scale}

* without a shunt on every node the operating point fails at ff, as in the slicer and lane decks
.option rshunt=1e9
.tran 1p @STOP@ 0 1p

.control
set noaskquit
run
let half = v(level)[0]/2
let t0 = 200p
let ui = 62.5p
let nbits = @NBITS@

* expected bits, force mode per bit (0 normal, 1 n, 2 p), checked bits
@PATTERNS@

* each meas starts from a value it cannot give, because a failed one keeps the value it had; a crossing may be missing only
* where no bit changes, and every other miss quits

* word samples at the falling edges of rx_word_clk, once the counter runs
let nfalls = @FALLS@
let nwords = 0
let got = vector(16*nfalls)*0
let falls = vector(nfalls)*0
let edge = 1
while edge <= nfalls
  let tf = -1
  meas tran tf when v(rx_word_clk)=half fall=$&edge
  if tf < 0
    echo "error: rx_word_clk has no falling edge $&edge"
    quit 1
  end
  let edge = edge + 1
  if tf < t0 + 1n
    continue
  end
  let falls[nwords] = tf
  let i = 0
  while i < 16
    let level_bit = -1
    meas tran level_bit find v(w$&i) at=$&tf
    if level_bit < -0.5
      echo "error: w$&i not read at $&tf"
      quit 1
    end
    let got[16*nwords+i] = level_bit gt half
    let i = i + 1
  end
  let nwords = nwords + 1
end

* latency search, w15 of word 0 is bit base, 250 ps to 3 ns old
let first = floor((falls[0] - t0 - 250p)/ui)
let best_score = -1e9
let best_base = 0
let candidate = 0
while candidate < 44
  let base = first - candidate
  let errors = 0
  let checked = 0
  let m = 0
  while m < nwords
    let i = 0
    while i < 16
      let n = base + 16*m - 15 + i
      if n >= 0
        if n < nbits
          if care[n] > 0.5
            let checked = checked + 1
            let errors = errors + abs(got[16*m+i] - expect[n])
          end
        end
      end
      let i = i + 1
    end
    let m = m + 1
  end
  let score = checked - 4*errors
  if score > best_score
    let best_score = score
    let best_base = base
  end
  let candidate = candidate + 1
end

* word by word at the best latency
let word_errors = 0
let words_checked = 0
let forced_words_checked = 0
let m = 0
while m < nwords
  let whole = 1
  let wrong = 0
  let i = 0
  while i < 16
    let n = best_base + 16*m - 15 + i
    if n < 0
      let whole = 0
    else
      if n >= nbits
        let whole = 0
      else
        if care[n] < 0.5
          let whole = 0
        end
        if abs(got[16*m+i] - expect[n]) > 0.5
          let wrong = 1
        end
      end
    end
    let i = i + 1
  end
  if whole > 0.5
    let words_checked = words_checked + 1
    let word_errors = word_errors + wrong
    if mode[best_base + 16*m] > 0.5
      let forced_words_checked = forced_words_checked + 1
    end
  end
  let m = m + 1
end
if words_checked < 1
  echo "error: no whole word checked"
  quit 1
end
let latency_ps = (falls[0] - 500p - (t0 + (best_base - 15)*ui))*1e12

* decision ready, last crossing of latch k after its edge; a latch must move where its lane's bit changes
let ready_worst = 0
let selector_worst = -1
let hold_worst = 1
let n = 8
while n < nbits - 4
  let lane = n - 4*floor(n/4)
  let ts = t0 + n*ui
  if care[n] < 0.5
    let n = n + 1
    continue
  end
  let moves = care[n-4]*abs(expect[n] - expect[n-4])
  let moves_next = care[n+4]*abs(expect[n+4] - expect[n])
  set lanename = "$&lane"
  let tfrom = ts + 20p
  let tto = ts + 250p
  let crossing = -1
  meas tran crossing when v(xdfe.q{$lanename})=v(xdfe.q{$lanename}b) cross=last from=$&tfrom to=$&tto
  if crossing > 0
    let ready = crossing - ts
    if ready > ready_worst
      let ready_worst = ready
    end
  else
    if moves > 0.5
      echo "error: latch $&lane did not take bit $&n"
      quit 1
    end
  end
  let tfrom = ts - 40p
  let crossing = -1
  meas tran crossing when v(xdfe.dec{$lanename})=v(xdfe.dec{$lanename}b) cross=last from=$&tfrom to=$&tto
  if crossing > 0
    if crossing - ts - 65p > selector_worst
      let selector_worst = crossing - ts - 65p
    end
  else
    if moves > 0.5
      echo "error: selector $&lane did not take bit $&n"
      quit 1
    end
  end
  let tfrom = ts + 250p
  let tto = ts + 500p
  let crossing = -1
  meas tran crossing when v(xdfe.q{$lanename})=v(xdfe.q{$lanename}b) cross=1 from=$&tfrom to=$&tto
  if crossing > 0
    let hold = crossing - ts - 250p
    if hold < hold_worst
      let hold_worst = hold
    end
  else
    if moves_next > 0.5
      echo "error: latch $&lane did not take the bit after bit $&n"
      quit 1
    end
  end
  let n = n + 1
end
let decision_ready_ps = ready_worst*1e12
let selector_ps = selector_worst*1e12
let retime_setup_ps = (250p - ready_worst)*1e12
let retime_hold_ps = hold_worst*1e12

* lane outputs against the rising edge of phase k+2
let lane_min = 1
let lane_max = 0
let n = 8
while n < nbits
  let lane = n - 4*floor(n/4)
  let tr = t0 + n*ui + 125p
  if care[n] < 0.5
    let n = n + 1
    continue
  end
  let moves = care[n-4]*abs(expect[n] - expect[n-4])
  let tfrom = tr - 60p
  let tto = tr + 120p
  let crossing = -1
  meas tran crossing when v(d$&lane)=half cross=last from=$&tfrom to=$&tto
  if crossing > 0
    if crossing - tr < lane_min
      let lane_min = crossing - tr
    end
    if crossing - tr > lane_max
      let lane_max = crossing - tr
    end
  else
    if moves > 0.5
      echo "error: d$&lane did not take bit $&n"
      quit 1
    end
  end
  let n = n + 1
end
let lane_out_min_ps = lane_min*1e12
let lane_out_max_ps = lane_max*1e12

@WORD_WINDOW@

* deserializer windows, closing after ck0 rises
let close_min = 1
let close_max = 0
foreach window xdes.win xdes.q0win xdes.q1win xdes.ab
  let tc = -1
  meas tran tc when v($window)=half fall=3
  if tc < 0
    echo "error: $window has no third falling edge"
    quit 1
  end
  let k0 = floor((tc - t0)/250p + 0.5)
  let gap = tc - t0 - k0*250p
  if gap < close_min
    let close_min = gap
  end
  if gap > close_max
    let close_max = gap
  end
end
let capture_setup_ps = (62.5p - lane_max + close_min)*1e12
let capture_hold_ps = (62.5p + lane_min - close_max)*1e12

* word clock against ck0
let tw = -1
meas tran tw when v(rx_word_clk)=half rise=2
if tw < 0
  echo "error: rx_word_clk has no second rising edge"
  quit 1
end
let k0 = floor((tw - t0)/250p)
let word_clock_delay_ps = (tw - t0 - k0*250p)*1e12

* supply power over whole words
let tfrom = falls[1]
let tto = falls[nwords-1]
let idfe = 1
let ides = 1
meas tran idfe avg i(vdfe) from=$&tfrom to=$&tto
meas tran ides avg i(vdes) from=$&tfrom to=$&tto
if idfe > 0
  echo "error: no dfe supply current"
  quit 1
end
if ides > 0
  echo "error: no deserializer supply current"
  quit 1
end
let dfe_power_mw = -idfe*v(level)[0]*1e3
let des_power_mw = -ides*v(level)[0]*1e3

echo "word_errors = $&word_errors"
echo "words_checked = $&words_checked"
echo "forced_words_checked = $&forced_words_checked"
echo "latency_ps = $&latency_ps"
echo "decision_ready_ps = $&decision_ready_ps"
echo "selector_ps = $&selector_ps"
echo "retime_setup_ps = $&retime_setup_ps"
echo "retime_hold_ps = $&retime_hold_ps"
echo "lane_out_min_ps = $&lane_out_min_ps"
echo "lane_out_max_ps = $&lane_out_max_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "word_settle_ps = $&word_settle_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "word_fall_ps = $&word_fall_ps"
echo "word_fall_latest_ps = $&word_fall_latest_ps"
echo "word_clock_delay_ps = $&word_clock_delay_ps"
echo "dfe_power_mw = $&dfe_power_mw"
echo "des_power_mw = $&des_power_mw"
.endc

.end
"""


# word window, shared with its test
WORD_WINDOW = """* word changes against each rx_word_clk rise; a bit must move where the words differ
let settle = 0
let earliest = 1
let fall_earliest = 1
let fall_latest = 0
let changes = 0
let m = 1
while m < nwords
  let tfrom = falls[m] - 750p
  let tto = falls[m]
  let tr = -1
  meas tran tr when v(rx_word_clk)=half rise=1 from=$&tfrom to=$&tto
  if tr < 0
    echo "error: rx_word_clk does not rise before its fall at $&tto"
    quit 1
  end
  if falls[m] - tr < fall_earliest
    let fall_earliest = falls[m] - tr
  end
  if falls[m] - tr > fall_latest
    let fall_latest = falls[m] - tr
  end
  let tfrom = tr - 200p
  let tto = tr + 900p
  let i = 0
  while i < 16
    let moves = abs(got[16*m+i] - got[16*(m-1)+i])
    let crossing = -1
    meas tran crossing when v(w$&i)=half cross=last from=$&tfrom to=$&tto
    if crossing > 0
      let changes = changes + 1
      if crossing - tr > settle
        let settle = crossing - tr
      end
    else
      if moves > 0.5
        echo "error: w$&i did not change before word $&m"
        quit 1
      end
    end
    let crossing = -1
    meas tran crossing when v(w$&i)=half cross=1 from=$&tfrom to=$&tto
    if crossing > 0
      if crossing - tr < earliest
        let earliest = crossing - tr
      end
    end
    let i = i + 1
  end
  let m = m + 1
end
if changes < 1
  echo "error: no word bit changed"
  quit 1
end
let word_settle_ps = settle*1e12
let word_hold_ps = earliest*1e12
let word_fall_ps = fall_earliest*1e12
let word_fall_latest_ps = fall_latest*1e12"""


def classes(count, rng, run_chance=0.35, shortest_run=3, longest_run=5):
    """Sample classes: one or two high or low samples, or a run of in-band samples, each run_chance of the time."""
    out = []
    while len(out) < count:
        if rng.random() < run_chance:
            out += [BAND] * int(rng.integers(shortest_run, longest_run + 1))
        else:
            out += [int(rng.choice([HIGH, LOW]))] * int(rng.integers(1, 3))
    return np.array(out[:count], dtype=np.uint8)


def band_runs(bits, length=3, every=2):
    """Classes that give these bits through the dfe, with runs of in-band samples on alternating stretches.

    An in-band sample gives the complement of the bit before it, so a run can only sit where the bits
    alternate; it takes the first length samples of every other stretch of length or more changes, which
    keeps a swapped selector's errors few enough for the lane's latency search.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    out = np.where(bits == 1, HIGH, LOW).astype(np.uint8)
    changes = np.r_[False, bits[1:] != bits[:-1]]
    stretch = 0
    i = 0
    while i < bits.size:
        if not changes[i]:
            i += 1
            continue
        end = i
        while end < bits.size and changes[end]:
            end += 1
        if end - i >= length:
            if stretch % every == 0:
                out[i:i + length] = BAND
            stretch += 1
        i = end
    return out


def decisions(sample_classes):
    """Decisions of the p and n slicers for each sample class."""
    sample_classes = np.asarray(sample_classes)
    if sample_classes.ndim != 1 or sample_classes.size == 0:
        raise ValueError("sample classes must be a non-empty 1-D sequence")
    if not np.isin(sample_classes, list(PAIRS)).all():
        raise ValueError("sample classes must be HIGH, LOW or BAND")
    p = np.array([PAIRS[c][0] for c in sample_classes], dtype=np.uint8)
    n = np.array([PAIRS[c][1] for c in sample_classes], dtype=np.uint8)
    return p, n


def expected(p, n, modes, previous=0):
    """Bits out of the dfe: the p decision after a 1, the n decision after a 0, unless force picks one."""
    p, n, modes = (np.asarray(v) for v in (p, n, modes))
    if not p.shape == n.shape == modes.shape or p.ndim != 1:
        raise ValueError("p, n and modes must be 1-D sequences of one length")
    if not np.isin(modes, (NORMAL, FORCE_N, FORCE_P)).all():
        raise ValueError("modes must be NORMAL, FORCE_N or FORCE_P")
    bits = np.empty(p.size, dtype=np.uint8)
    for i in range(p.size):
        pick_p = previous == 1 if modes[i] == NORMAL else modes[i] == FORCE_P
        bits[i] = p[i] if pick_p else n[i]
        previous = bits[i]
    return bits


def bench_pattern(seed=SEED):
    """Classes, modes and checked bits of the bench: normal decisions, then force n, then force p.

    Bits within SETTLE_BITS of a force change are not checked, as the force code settles through them.
    """
    rng = np.random.default_rng(seed)
    total = NORMAL_BITS + 2 * FORCED_BITS
    sample_classes = classes(total, rng)
    modes = np.full(total, NORMAL, dtype=np.uint8)
    modes[NORMAL_BITS:NORMAL_BITS + FORCED_BITS] = FORCE_N
    modes[NORMAL_BITS + FORCED_BITS:] = FORCE_P
    care = np.ones(total, dtype=np.uint8)
    for change in (NORMAL_BITS, NORMAL_BITS + FORCED_BITS):
        care[change - SETTLE_BITS:change + SETTLE_BITS] = 0
    return sample_classes, modes, care


def band_coverage(sample_classes, modes, care, bits):
    """Checked normal in-band samples of each lane, after a 0 and after a 1, as {(lane, previous): count}."""
    count = {(lane, previous): 0 for lane in range(4) for previous in (0, 1)}
    for i in range(1, len(bits)):
        if sample_classes[i] == BAND and modes[i] == NORMAL and care[i]:
            count[(i % 4, int(bits[i - 1]))] += 1
    return count


def pwl(levels, instants, edge, high="{vdd}"):
    """PWL points of a 0/1 stream that changes level at the given instants, centred on them."""
    points = [(0.0, levels[0])]
    for level, instant in zip(levels[1:], instants[1:]):
        if level != points[-1][1]:
            points += [(instant - edge / 2, points[-1][1]), (instant + edge / 2, level)]
    words = [f"{t * 1e12:g}p {high if v else 0}" for t, v in points]
    lines = []
    for start in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    return lines


def vector(name, values):
    """ngspice line that builds a vector from its values."""
    return [f"compose {name} values {' '.join(str(int(v)) for v in values)}"]


def bench_deck(seed=SEED):
    sample_classes, modes, care = bench_pattern(seed)
    p, n = decisions(sample_classes)
    bits = expected(p, n, modes)
    total = len(bits)
    stop = T0 + total * UI + TAIL

    sources = []
    for lane in range(4):
        index = np.arange(lane, total, 4)
        instants = T0 + index * UI + DECIDED
        for side, decided in (("p", p), ("n", n)):
            sources.append(f"Vs{side}{lane} s{side}{lane}_source 0 PWL(")
            sources += pwl(decided[index], instants, DECISION_EDGE)
            sources[-1] += ")"
            sources += [f"Es{side}{lane}b s{side}{lane}b_source 0 level s{side}{lane}_source 1",
                        f"Rs{side}{lane} s{side}{lane}_source s{side}{lane} {{300*res_scale}}",
                        f"Rs{side}{lane}b s{side}{lane}b_source s{side}{lane}b {{300*res_scale}}"]

    # force1 selects force0 in place of the previous bit, so 10 forces the n slicer and 11 the p slicer
    force1 = (modes != NORMAL).astype(int)
    force0 = (modes == FORCE_P).astype(int)
    instants = T0 + np.arange(total) * UI
    for name, levels in (("force0", force0), ("force1", force1)):
        sources.append(f"V{name} {name}_source 0 PWL(")
        sources += pwl(levels, instants, FORCE_EDGE)
        sources[-1] += ")"
    sources += ["Rforce0 force0_source force0 {1k*res_scale}", "Rforce1 force1_source force1 {1k*res_scale}"]

    patterns = vector("expect", bits) + vector("mode", modes) + vector("care", care)
    fills = {"@SOURCES@": "\n".join(sources), "@STOP@": f"{stop * 1e12:g}p", "@NBITS@": str(total),
             "@PATTERNS@": "\n".join(patterns), "@FALLS@": str(int((stop - T0) / WORD) - 1),
             "@WORD_WINDOW@": WORD_WINDOW}
    text = TEMPLATE
    for key, value in fills.items():
        text = text.replace(key, value)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the rx_dfe bench deck")
    parser.add_argument("--out", type=Path, default=BENCH)
    options = parser.parse_args(argv)
    options.out.write_text(bench_deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
